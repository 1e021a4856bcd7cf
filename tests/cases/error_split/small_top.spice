* two-channel top level around first_array.spice for the block tests of measure/mismatch_blocks.py
.subckt iqvga vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4
xcore vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 iqvga_core
.ends iqvga

.subckt iqvga_core vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4
xarray inp_i inn_i inp_q inn_q dp_i dn_i cm_i dp_q dn_q cm_q t1 t2 t3 t4 vbn vdd vss gain_array
xload_i dp_i dn_i cm_i vdd vss load_cmfb
xload_q dp_q dn_q cm_q vdd vss load_cmfb
xfol_i dp_i dn_i outp_i outn_i vdd vss follower
xfol_q dp_q dn_q outp_q outn_q vdd vss follower
xbias vbn vdd vss bias
cw_vbn vbn vss 40f
.ends iqvga_core

.subckt load_cmfb dp dn cm vdd vss
xmlp dp cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=12
xmln dn cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 nf=12
xmo1 mir cm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
xmo3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1
.ends load_cmfb

.subckt follower dp dn outp outn vdd vss
xmfp vdd dp outp outp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=12
xmfn vdd dn outn outn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=12
dwp outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=182 pj=54
.ends follower

.subckt bias vbn vdd vss
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5
xr1 vdd vbn vss sky130_fd_pr__res_high_po w=2 l=11.1
.ends bias
