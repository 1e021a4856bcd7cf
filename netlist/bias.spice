* IQVGA bias: constant-gm reference, output diodes and vcmref

.subckt bias vbn vbf vbo vcmref vdd vss

* beta multiplier, K = 4, R = one unit
* lvt like the gain pair so that gm*R tracks it; gm/ID about 9 at 50 uA, so gm = 1/R
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=9.2 l=1 nf=2 ad=2.668 as=2.668 pd=19.56 ps=19.56
* four times xmn1; L=1 keeps the current insensitive to its VDS
xmn2 pg ng src vss sky130_fd_pr__nfet_01v8_lvt w=36.8 l=1 nf=8 ad=6.67 as=6.67 pd=48.9 ps=48.9
xr1a src vss vss sky130_fd_pr__res_high_po w=2 l=11.1

* pmos mirror
* The lvt device is used because pfet_01v8 needs about 1.3 V of VSG at ss_cold, which
* leaves too little VSD for the vcmref branch. W/L = 20 at L=2 puts VDSAT near 0.2 to 0.4 V.
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
xmp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* start-up
* Two long pull-ups hold the sense node high until the core conducts. The sense device
* then pulls it low and the injector turns off, leaving under 1 uA in the pull-ups.
xsu1 sua vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 sense vss sua vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* overpowers the pull-ups many times over once ng is up
xsus sense ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard threshold keeps its off leakage in the pA range
xsui pg sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output diodes
* same size as the CMFB tail devices, so the tails and sinks mirror by width
xmp3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.75 nf=2 ad=2.719 as=5.438 pd=19.33 ps=38.66
xmp4 vbf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
xmn4 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmp5 vbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
xmn5 vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* vdd/4 divider, 12 units over 4
xrdt1 vdd dt1 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt2 dt1 dt2 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt3 dt2 dt3 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt4 dt3 dt4 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt5 dt4 dt5 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt6 dt5 dt6 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt7 dt6 dt7 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt8 dt7 dt8 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt9 dt8 dt9 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt10 dt9 dt10 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt11 dt10 dt11 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdt12 dt11 tap vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdb1 tap db1 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdb2 db1 db2 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdb3 db2 db3 vss sky130_fd_pr__res_high_po w=2 l=11.1
xrdb4 db3 vss vss sky130_fd_pr__res_high_po w=2 l=11.1

* replica follower
* Same density as the followers (6.7 uA/um). It is diode-connected, so it sits at
* VDS = VGS (about 0.65 V) against their 1.3 V, and DIBL puts its VGS 8 to 11 mV above theirs.
xmp6 vcmref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
xmrep vcmref vcmref tap tap sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* p-well to deep n-well of the replica's own well
* The noresistor model, as in the followers: the regular pw2dn's picohm series resistance left
* the tap node ill-conditioned, which stalled transients at ff_cold.
dwrep tap vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=47.5 pj=29

* Take the replica current back out of the tap so the divider carries none of it.
xmsk tap vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

.ends bias
