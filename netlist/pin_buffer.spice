* IQVGA gain pin buffers

* Each midpoint switch gate gets an RC edge of 36 to 70 ns, so that the switches' gate charge
* reaches the pair sources slowly enough for the output common mode to hold. The pins are static.
.subckt pin_buffer t1 t2 t3 t4 g1 g2 g3 g4 vdd vss
xpin1 t1 g1 vdd vss pin_edge
xpin2 t2 g2 vdd vss pin_edge
xpin3 t3 g3 vdd vss pin_edge
xpin4 t4 g4 vdd vss pin_edge
.ends pin_buffer

* one pin: inverter, driver, and the RC that sets the gate's edge
.subckt pin_edge t g vdd vss

* input inverter, minimum n and a p twice as wide for a threshold near vdd/2
xna tb t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa tb t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver, 0.2 to 0.46 kohm on, under 3 % of xr at every corner, so the MOS corner hardly moves the edge
xnb gd tb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpb gd tb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=2.175 as=2.175 pd=16.74 ps=16.74

* 20 kohm into 1 pF plus the gate line: tau of 24 ns at tt, 48 to 55 ns from 10 to 90 %
* With 10 kohm the output common mode rose by 16 mV at ff_hot at the t4 edge; 20 kohm halves it.
xr gd g vss sky130_fd_pr__res_high_po w=0.69 l=40
* The MIM holds most of the node's capacitance (the lines carry about 0.2 to 0.4 pF of gates and
* wiring), so three times that load slows the edge by about 1.5 and not 3.
xc g vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends pin_edge
