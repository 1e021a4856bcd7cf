* load_cmfb: PMOS load pair and common-mode feedback of one channel
.subckt load_cmfb dp dn cm vcmref vbo g1 g2 vdd vss

* local PMOS bias, 50 uA from vbo
xmbn vbp vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.75 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* fixed load, 0.7 mA each side (14x vbp diode)
* L=0.75 gives r_op of at least 4 R_L/2 at every corner; W holds VDSAT under the crest's VSD
xmlp dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=175 l=0.75 nf=14 ad=25.38 as=29.0 pd=178.5 ps=204.0
xmln dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=175 l=0.75 nf=14 ad=25.38 as=29.0 pd=178.5 ps=204.0

* controlled load, 0.3 mA each side
* Only part of the load sits in the loop, which keeps the loop gain low enough to compensate. The
* fixed part runs high where the load's VSD exceeds its diode's (ff, 1.98 V), so the
* controlled part keeps room to give way.
xmcp dp ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.75 nf=6 ad=10.88 as=14.5 pd=76.74 ps=102.3
xmcn dn ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.75 nf=6 ad=10.88 as=14.5 pd=76.74 ps=102.3

* five-transistor OTA, cm on the diode side
* Its offset moves the core output's common mode, and with it the gain and the core pole, so it
* was the largest random I/Q error at ss_hot. The devices are sized for area (offset), at the
* W/L that keeps the loop's gm.
xmot tail vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmo1 mir cm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 ctl vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmo4 ctl mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* loop compensation at the OTA output
* The long load raises the loop gain while the core output's common-mode pole falls, so the
* capacitor is 8.8 pF and one array unit in series adds a zero near the crossover.
xrz ctl zc vss sky130_fd_pr__res_high_po w=4 l=5
xcc zc vdd sky130_fd_pr__cap_mim_m3_1 w=66 l=66

* code-switched poles at the core output
* At the low codes T is high, and the pair sources' capacitance lifts the gain toward 200 MHz
* while the top codes fall with the core output's own pole. A pole switched in at the 0 dB
* code (a and b) and at +3 dB (b alone) makes every code fall alike, so the steps hold over
* the band. Each switch is on while its pin is low; Ron of 0.14 to 0.24 kohm is small against the
* capacitors' 4 to 8 kohm at 200 MHz.
xcap dp pa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan dn na sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsap pa g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsan na g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcbp dp pb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcbn dn nb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsbp pb g2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsbn nb g2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends load_cmfb
