* trim_dac: binary-weighted I/Q gain-trim shunt across one channel's input
.subckt trim_dac inp inn b0 b1 b2 b3 b4 b5 vdd vss

* gate drivers, a high bit puts 0 V on its switch gate
* static, so the pin buffer's input inverter is ample
xn0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt strings, 2^k x 14 uS at tt with the switch on
* Bits 2 to 5 are chains of one wide unit (w=2 l=5.36, 1.07 kohm), so the MSB
* matches the lower bits within 0.2 LSB. Bits 0 and 1 use a narrow unit (w=0.35 l=16.25,
* 17 kohm): 64 wide units would carry enough poly capacitance to make the LSB string an RC
* line at 100 MHz, and an LSB's own mismatch does not matter.
xs5 inp inn g5 vss trim_string5
xs4 inp inn g4 vss trim_string4
xs3 inp inn g3 vss trim_string3
xs2 inp inn g2 vss trim_string2
xs1 inp inn g1 vss trim_string1
xs0 inp inn g0 vss trim_string0

* the cell's own wiring to the input pins
cw_inp inp vss 5f
cw_inn inn vss 5f
.ends trim_dac

* bit 5: one wide unit each side, 2.1 kohm, 447 uS
.subckt trim_string5 p n g vss
xrp1 p mp vss sky130_fd_pr__res_high_po w=2 l=5.36
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=89.6 l=0.35 nf=32 ad=13.8 as=13.8 pd=105.1 ps=105.1
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=109.3 perim=55.14
xrn1 mn n vss sky130_fd_pr__res_high_po w=2 l=5.36
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string5

* bit 4: two wide units each side, 4.3 kohm, 224 uS
.subckt trim_string4 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=2 l=5.36
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=44.8 l=0.35 nf=16 ad=7.308 as=7.308 pd=55.62 ps=55.62
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=60.14 perim=34.66
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn2 mn1 n vss sky130_fd_pr__res_high_po w=2 l=5.36
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string4

* bit 3: four wide units each side, 8.6 kohm, 112 uS
.subckt trim_string3 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp2 mp1 mp2 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp3 mp2 mp3 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp4 mp3 mp vss sky130_fd_pr__res_high_po w=2 l=5.36
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=8 ad=4.06 as=4.06 pd=30.9 ps=30.9
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=35.57 perim=24.42
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn2 mn1 mn2 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn3 mn2 mn3 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn4 mn3 n vss sky130_fd_pr__res_high_po w=2 l=5.36
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string3

* bit 2: eight wide units each side, 17 kohm, 56 uS
.subckt trim_string2 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp2 mp1 mp2 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp3 mp2 mp3 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp4 mp3 mp4 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp5 mp4 mp5 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp6 mp5 mp6 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp7 mp6 mp7 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrp8 mp7 mp vss sky130_fd_pr__res_high_po w=2 l=5.36
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 nf=4 ad=2.436 as=2.436 pd=18.54 ps=18.54
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=23.28 perim=19.3
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn2 mn1 mn2 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn3 mn2 mn3 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn4 mn3 mn4 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn5 mn4 mn5 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn6 mn5 mn6 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn7 mn6 mn7 vss sky130_fd_pr__res_high_po w=2 l=5.36
xrn8 mn7 n vss sky130_fd_pr__res_high_po w=2 l=5.36
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string2

* bit 1: one narrow unit each side, 34 kohm, 28 uS
.subckt trim_string1 p n g vss
xrp1 p mp vss sky130_fd_pr__res_high_po w=0.35 l=16.25
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=17.14 perim=16.74
xrn1 mn n vss sky130_fd_pr__res_high_po w=0.35 l=16.25
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string1

* bit 0: two narrow units each side, 69 kohm, 14 uS
.subckt trim_string0 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=0.35 l=16.25
xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=0.35 l=16.25
* 2.8 um fingers, one per 14 uS, so Ron/R is 4.4 to 4.9 % at tt and 4.6 to 5.3 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=14.06 perim=15.46
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=0.35 l=16.25
xrn2 mn1 n vss sky130_fd_pr__res_high_po w=0.35 l=16.25
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string0
