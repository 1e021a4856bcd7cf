* follower: output source followers of one channel
.subckt follower dp dn outp outn vbf vdd vss

* lvt followers, body tied to source in their own p-well
* 0.8 mA at gm/ID 13; L=0.35 keeps Cgs down and DIBL small against the replica
xmfp vdd dp outp outp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=12 ad=20.3 as=20.3 pd=144.1 ps=144.1
xmfn vdd dn outn outn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=12 ad=20.3 as=20.3 pd=144.1 ps=144.1

* p-well to deep n-well, 14 x 13 um well per follower
* The kit's noresistor model is used because the regular pw2dn scales its series resistance
* to picohms and stalls ngspice at power-up, where this junction is briefly forward biased.
dwp outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=182 pj=54
dwn outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=182 pj=54

* sinks, 16x the bias diode; L=1 for output resistance
xmsp outp vbf vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=60.9 as=60.9 pd=432.2 ps=432.2
xmsn outn vbf vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=60.9 as=60.9 pd=432.2 ps=432.2
.ends follower
