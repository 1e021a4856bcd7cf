* load_cmfb: PMOS load pair and common-mode feedback of one channel
.subckt load_cmfb dp dn cm vcmref vbo vdd vss

* local PMOS bias, 50 uA from vbo
xmbn vbp vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* fixed load, 0.6 mA each side (12x vbp diode)
* L=0.35 at about a third of the L=0.5 width: less drain capacitance and r_op at the core
* output, for the bandwidth at +12 dB with the array's wiring there
xmlp dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=12 ad=11.16 as=11.16 pd=81.06 ps=81.06
xmln dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=12 ad=11.16 as=11.16 pd=81.06 ps=81.06

* controlled load, 0.4 mA each side (16x OTA mirror)
* Only part of the load sits in the loop, which keeps the loop gain low enough to compensate. The
* fixed part runs high where the load's VSD exceeds its diode's (ff, 1.98 V), so the
* controlled part keeps room to give way.
xmcp dp ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=8 ad=7.975 as=7.975 pd=57.9 ps=57.9
xmcn dn ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=8 ad=7.975 as=7.975 pd=57.9 ps=57.9

* five-transistor OTA, cm on the diode side
xmot tail vbo vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmo1 mir cm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 ctl vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmo4 ctl mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* loop compensation at the OTA output
xcc ctl vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends load_cmfb
