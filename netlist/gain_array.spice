* gain_array: I and Q gain cores, their degeneration arrays and loads
.subckt gain_array inp_i inn_i inp_q inn_q dp_i dn_i cm_i dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss
xcore_i inp_i inn_i dp_i dn_i cm_i g1 g2 g3 g4 vbn vdd vss gain_core
xcore_q inp_q inn_q dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss gain_core
.ends gain_array

* one channel
.subckt gain_core inp inn dp dn cm g1 g2 g3 g4 vbn vdd vss

* input pair, drains crossed so dp follows inp
* 1 mA each; W/L=260/0.35 lifts the sources, so the tails sit at a higher VDS and r_o
xmp dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 nf=26 ad=40.6 as=40.6 pd=288.1 ps=288.1
xmn dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 nf=26 ad=40.6 as=40.6 pd=288.1 ps=288.1

* split tails, 20x the vbn diode
* VDSAT 0.12 V at 1 mA; L=1 for the tail impedance across the degeneration
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=50 ad=75.4 as=75.4 pd=535.1 ps=535.1
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=50 ad=75.4 as=75.4 pd=535.1 ps=535.1

* degeneration, S0 always on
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

* 2.25 unit conductances each half
.subckt seg0 a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xa3 a ma vss leg
xa4 a ma vss leg
xad1 a ma vss dleg
xb1 mb b vss leg
xb2 mb b vss leg
xb3 mb b vss leg
xb4 mb b vss leg
xbd1 mb b vss dleg
* 9.6 um of switch per unit conductance, so Ron/R matches every other segment
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=9 ad=3.48 as=3.48 pd=26.9 ps=26.9
.ends seg0

* 1.25 unit conductances each half
.subckt seg1 a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xad1 a ma vss dleg
xb1 mb b vss leg
xb2 mb b vss leg
xbd1 mb b vss dleg
* 9.6 um of switch per unit conductance, so Ron/R matches every other segment
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
.ends seg1

* 2.0 unit conductances each half
.subckt seg2 a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xa3 a ma vss leg
xa4 a ma vss leg
xb1 mb b vss leg
xb2 mb b vss leg
xb3 mb b vss leg
xb4 mb b vss leg
* 9.6 um of switch per unit conductance, so Ron/R matches every other segment
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=8 ad=3.48 as=3.48 pd=26.9 ps=26.9
.ends seg2

* 3.25 unit conductances each half
.subckt seg3 a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xa3 a ma vss leg
xa4 a ma vss leg
xa5 a ma vss leg
xa6 a ma vss leg
xad1 a ma vss dleg
xb1 mb b vss leg
xb2 mb b vss leg
xb3 mb b vss leg
xb4 mb b vss leg
xb5 mb b vss leg
xb6 mb b vss leg
xbd1 mb b vss dleg
* 9.6 um of switch per unit conductance, so Ron/R matches every other segment
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=31.2 l=0.15 nf=13 ad=4.872 as=4.872 pd=37.66 ps=37.66
.ends seg3

* 5.5 unit conductances each half
.subckt seg4 a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xa3 a ma vss leg
xa4 a ma vss leg
xa5 a ma vss leg
xa6 a ma vss leg
xa7 a ma vss leg
xa8 a ma vss leg
xa9 a ma vss leg
xa10 a ma vss leg
xa11 a ma vss leg
xb1 mb b vss leg
xb2 mb b vss leg
xb3 mb b vss leg
xb4 mb b vss leg
xb5 mb b vss leg
xb6 mb b vss leg
xb7 mb b vss leg
xb8 mb b vss leg
xb9 mb b vss leg
xb10 mb b vss leg
xb11 mb b vss leg
* 9.6 um of switch per unit conductance, so Ron/R matches every other segment
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 nf=22 ad=8.352 as=8.352 pd=64.56 ps=64.56
.ends seg4
