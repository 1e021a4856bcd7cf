* gain_array of the first circuit (netlist/gain_array.spice at commit d325767), kept as a test input for measure/mismatch_blocks.py
.subckt gain_array inp_i inn_i inp_q inn_q dp_i dn_i cm_i dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss
xcore_i inp_i inn_i dp_i dn_i cm_i g1 g2 g3 g4 vbn vdd vss gain_core
xcore_q inp_q inn_q dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss gain_core
.ends gain_array

* one channel
.subckt gain_core inp inn dp dn cm g1 g2 g3 g4 vbn vdd vss

* input pair, drains crossed so dp follows inp
* 1 mA each; W/L=260/0.35 lifts the sources, so the tails sit at a higher VDS and r_o
xmp dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 nf=20 ad=41.6 as=83.2 pd=266.4 ps=532.8
xmn dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 nf=20 ad=41.6 as=83.2 pd=266.4 ps=532.8

* split tails, 20x the vbn diode
* VDSAT 0.12 V at 1 mA; L=1 for the tail impedance across the degeneration
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=40 ad=72.5 as=76.1 pd=511.6 ps=537.2
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=40 ad=72.5 as=76.1 pd=511.6 ps=537.2

* degeneration, S0 always on, one midpoint switch for each string pair
xs0 sp sn vdd vss seg0
xs1 sp sn g1 vss seg1
xs2 sp sn g2 vss seg2
xs3 sp sn g3 vss seg3
xs4 sp sn g4 vss seg4

* R_L halves, 2 kohm each, centre tap to the CMFB
xlp1 dp cm vss dleg
xlp2 dp cm vss dleg
xlp3 dp cm vss dleg
xlp4 dp cm vss dleg
xln1 dn cm vss dleg
xln2 dn cm vss dleg
xln3 dn cm vss dleg
xln4 dn cm vss dleg
.ends gain_core

* two units in series, 4 kohm
.subckt leg a b vss
xr1 a m vss sky130_fd_pr__res_high_po w=2 l=11.1
xr2 m b vss sky130_fd_pr__res_high_po w=2 l=11.1
.ends leg

* four units in series, 8 kohm
.subckt dleg a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr3 m2 m3 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr4 m3 b vss sky130_fd_pr__res_high_po w=2 l=11.1
.ends dleg

* one string of two units each side of its midpoint switch
.subckt string a b g vss
xa a ma vss leg
* 2.4 um a finger per quarter unit of half conductance, so Ron/R is the same in every string
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=1.392 as=0.696 pd=10.76 ps=5.38
xb mb b vss leg
.ends string

* the same with four units each side, for the quarter steps
.subckt dstring a b g vss
xa a ma vss dleg
* one 2.4 um finger for a quarter unit
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xb mb b vss dleg
.ends dstring

* 2.25 unit conductances each half
.subckt seg0 a b g vss
x1 a b g vss string
x2 a b g vss string
x3 a b g vss string
x4 a b g vss string
xd1 a b g vss dstring
.ends seg0

* 1.5 unit conductances each half
.subckt seg1 a b g vss
x1 a b g vss string
x2 a b g vss string
xd1 a b g vss dstring
xd2 a b g vss dstring
.ends seg1

* 2 unit conductances each half
.subckt seg2 a b g vss
x1 a b g vss string
x2 a b g vss string
x3 a b g vss string
x4 a b g vss string
.ends seg2

* 3.25 unit conductances each half
.subckt seg3 a b g vss
x1 a b g vss string
x2 a b g vss string
x3 a b g vss string
x4 a b g vss string
x5 a b g vss string
x6 a b g vss string
xd1 a b g vss dstring
.ends seg3

* 5.5 unit conductances each half
.subckt seg4 a b g vss
x1 a b g vss string
x2 a b g vss string
x3 a b g vss string
x4 a b g vss string
x5 a b g vss string
x6 a b g vss string
x7 a b g vss string
x8 a b g vss string
x9 a b g vss string
x10 a b g vss string
x11 a b g vss string
.ends seg4
