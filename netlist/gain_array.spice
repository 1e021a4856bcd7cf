* gain_array: I and Q gain cores, their degeneration arrays and loads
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
* L=0.75 keeps VDSAT at 0.12 V and r_o ten times R_S0/2 at ff_hot, with a quarter less drain
* capacitance on the sources than L=1
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=375 l=0.75 nf=40 ad=54.38 as=57.09 pd=386.6 ps=405.9
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=375 l=0.75 nf=40 ad=54.38 as=57.09 pd=386.6 ps=405.9

* degeneration, S0 always on, each segment a set of strings with their own midpoint switches
xs0 sp sn vdd vss seg0
xs1 sp sn g1 vss seg1
xs2 sp sn g2 vss seg2
xs3 sp sn g3 vss seg3
xs4 sp sn g4 vss seg4

* R_L halves, 4/3 unit each, centre tap to the CMFB
xlp1 dp cm vss leg4
xlp2 dp cm vss leg4
xlp3 dp cm vss leg4
xln1 dn cm vss leg4
xln2 dn cm vss leg4
xln3 dn cm vss leg4
.ends gain_core

* unit chains, 0.51 kohm a unit at tt
* The short unit carries a quarter of the poly of the 2 x 11.1 um unit for the same conductance,
* which keeps the strings that are off from loading the pair sources.
.subckt leg1 a b vss
xr1 a b vss sky130_fd_pr__res_high_po w=4 l=5
.ends leg1

.subckt leg2 a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=4 l=5
xr2 m1 b vss sky130_fd_pr__res_high_po w=4 l=5
.ends leg2

.subckt leg3 a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=4 l=5
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=4 l=5
xr3 m2 b vss sky130_fd_pr__res_high_po w=4 l=5
.ends leg3

.subckt leg4 a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=4 l=5
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=4 l=5
xr3 m2 m3 vss sky130_fd_pr__res_high_po w=4 l=5
xr4 m3 b vss sky130_fd_pr__res_high_po w=4 l=5
.ends leg4

* strings of k units each side of the midpoint switch
* 1.5 um fingers, 12/k of them, so Ron/R is the same in every string (about 5 % at tt)
.subckt string1 a b g vss
xa a ma vss leg1
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06
xb mb b vss leg1
.ends string1

.subckt string2 a b g vss
xa a ma vss leg2
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
xb mb b vss leg2
.ends string2

.subckt string3 a b g vss
xa a ma vss leg3
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xb mb b vss leg3
.ends string3

.subckt string4 a b g vss
xa a ma vss leg4
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16
xb mb b vss leg4
.ends string4

* 1.25 unit conductances each half
* five strings of four, so the 0 dB code's own mismatch stays near 0.14 %
.subckt seg0 a b g vss
x1 a b g vss string4
x2 a b g vss string4
x3 a b g vss string4
x4 a b g vss string4
x5 a b g vss string4
.ends seg0

* 2/3 unit each half
.subckt seg1 a b g vss
x1 a b g vss string3
x2 a b g vss string3
.ends seg1

* 13/12 unit each half
.subckt seg2 a b g vss
x1 a b g vss string2
x2 a b g vss string3
x3 a b g vss string4
.ends seg2

* 2 units each half
.subckt seg3 a b g vss
x1 a b g vss string1
x2 a b g vss string2
x3 a b g vss string2
.ends seg3

* 14/3 units each half
.subckt seg4 a b g vss
x1 a b g vss string1
x2 a b g vss string1
x3 a b g vss string1
x4 a b g vss string1
x5 a b g vss string3
x6 a b g vss string3
.ends seg4
