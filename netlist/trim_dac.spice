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

* shunt strings, 2^k x 10 uS at tt with the switch on
* Bits 2 to 5 are chains of one wide unit (w=2 l=8, 1.5 kohm, 0.65 % mismatch), so the MSB
* matches the lower bits within 0.2 LSB. Bits 0 and 1 use a narrow unit (w=0.35 l=23.14,
* 24 kohm): 64 wide units would carry enough poly capacitance to make the LSB string an RC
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

* bit 5: one wide unit each side, 3.0 kohm, 320 uS
.subckt trim_string5 p n g vss
xrp1 p mp vss sky130_fd_pr__res_high_po w=2 l=8
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.86 as=9.86 pd=77.86 ps=77.86
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=91.08 perim=53.54
xrn1 mn n vss sky130_fd_pr__res_high_po w=2 l=8
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string5

* bit 4: two wide units each side, 6.0 kohm, 160 uS
.subckt trim_string4 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=8
xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=2 l=8
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=50.12 perim=33.06
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=8
xrn2 mn1 n vss sky130_fd_pr__res_high_po w=2 l=8
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string4

* bit 3: four wide units each side, 12 kohm, 80 uS
.subckt trim_string3 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=8
xrp2 mp1 mp2 vss sky130_fd_pr__res_high_po w=2 l=8
xrp3 mp2 mp3 vss sky130_fd_pr__res_high_po w=2 l=8
xrp4 mp3 mp vss sky130_fd_pr__res_high_po w=2 l=8
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=29.64 perim=22.82
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=8
xrn2 mn1 mn2 vss sky130_fd_pr__res_high_po w=2 l=8
xrn3 mn2 mn3 vss sky130_fd_pr__res_high_po w=2 l=8
xrn4 mn3 n vss sky130_fd_pr__res_high_po w=2 l=8
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string3

* bit 2: eight wide units each side, 24 kohm, 40 uS
.subckt trim_string2 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=2 l=8
xrp2 mp1 mp2 vss sky130_fd_pr__res_high_po w=2 l=8
xrp3 mp2 mp3 vss sky130_fd_pr__res_high_po w=2 l=8
xrp4 mp3 mp4 vss sky130_fd_pr__res_high_po w=2 l=8
xrp5 mp4 mp5 vss sky130_fd_pr__res_high_po w=2 l=8
xrp6 mp5 mp6 vss sky130_fd_pr__res_high_po w=2 l=8
xrp7 mp6 mp7 vss sky130_fd_pr__res_high_po w=2 l=8
xrp8 mp7 mp vss sky130_fd_pr__res_high_po w=2 l=8
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=19.4 perim=17.7
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=2 l=8
xrn2 mn1 mn2 vss sky130_fd_pr__res_high_po w=2 l=8
xrn3 mn2 mn3 vss sky130_fd_pr__res_high_po w=2 l=8
xrn4 mn3 mn4 vss sky130_fd_pr__res_high_po w=2 l=8
xrn5 mn4 mn5 vss sky130_fd_pr__res_high_po w=2 l=8
xrn6 mn5 mn6 vss sky130_fd_pr__res_high_po w=2 l=8
xrn7 mn6 mn7 vss sky130_fd_pr__res_high_po w=2 l=8
xrn8 mn7 n vss sky130_fd_pr__res_high_po w=2 l=8
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string2

* bit 1: one narrow unit each side, 48 kohm, 20 uS
.subckt trim_string1 p n g vss
xrp1 p mp vss sky130_fd_pr__res_high_po w=0.35 l=23.14
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=14.28 perim=15.14
xrn1 mn n vss sky130_fd_pr__res_high_po w=0.35 l=23.14
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string1

* bit 0: two narrow units each side, 96 kohm, 10 uS
.subckt trim_string0 p n g vss
xrp1 p mp1 vss sky130_fd_pr__res_high_po w=0.35 l=23.14
xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=0.35 l=23.14
* 2 um fingers, one per 10 uS, so Ron/R is 4.5 to 5.2 % at tt and 4.7 to 5.5 % at ss_cold in every bit
xsw mp g mn mp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* own n-well tied to the midpoint, 1 um past the diffusion
xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=11.72 perim=13.86
xrn1 mn mn1 vss sky130_fd_pr__res_high_po w=0.35 l=23.14
xrn2 mn1 n vss sky130_fd_pr__res_high_po w=0.35 l=23.14
* wire loads
cw_mp mp vss 2f
cw_mn mn vss 2f
.ends trim_string0
