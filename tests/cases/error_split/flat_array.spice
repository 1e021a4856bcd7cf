* one channel of a drawn array as Magic extracts it, flat and finger by finger, for the block tests of measure/mismatch_blocks.py
* Fingers have either end first, dummies sit on vss or on dead nets, and one MOS capacitor hangs on the sources.
.subckt gain_array inp_i inn_i inp_q inn_q dp_i dn_i cm_i dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss
X0 dn_i inp_i sp vss sky130_fd_pr__nfet_01v8_lvt ad=2.08 pd=13.32 as=4.16 ps=26.64 w=13 l=0.35
X1 sp inp_i dn_i vss sky130_fd_pr__nfet_01v8_lvt ad=4.16 pd=26.64 as=2.08 ps=13.32 w=13 l=0.35
X2 dp_i inn_i sn vss sky130_fd_pr__nfet_01v8_lvt ad=2.08 pd=13.32 as=4.16 ps=26.64 w=13 l=0.35
X3 sn inn_i dp_i vss sky130_fd_pr__nfet_01v8_lvt ad=4.16 pd=26.64 as=2.08 ps=13.32 w=13 l=0.35
X4 sp vbn vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=12.82 as=2 ps=12.82 w=12.5 l=1
X5 vss vbn sn vss sky130_fd_pr__nfet_01v8 ad=2 pd=12.82 as=2 ps=12.82 w=12.5 l=1
X6 sp net_1 vss sky130_fd_pr__res_high_po w=2 l=11.1
X7 net_1 g1 net_2 vss sky130_fd_pr__nfet_01v8 ad=0.336 pd=2.68 as=0.684 ps=5.37 w=2.4 l=0.15
X8 net_2 sn vss sky130_fd_pr__res_high_po w=2 l=11.1
X9 dp_i net_3 vss sky130_fd_pr__res_high_po w=2 l=11.1
X10 net_3 cm_i vss sky130_fd_pr__res_high_po w=2 l=11.1
X11 cm_i dn_i vss sky130_fd_pr__res_high_po w=2 l=11.1
X12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.08 pd=13.32 as=2.08 ps=13.32 w=13 l=0.35
X13 vss vss vss sky130_fd_pr__res_high_po w=2 l=11.1
X14 net_4 vss vss sky130_fd_pr__res_high_po w=2 l=11.1
X15 net_5 net_4 vss sky130_fd_pr__res_high_po w=2 l=11.1
X16 vss sp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=2
Cw1 sp vss 3.4e-13
.ends gain_array
