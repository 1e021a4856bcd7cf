* iqvga: matched I/Q baseband variable-gain driver
.subckt iqvga vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 trim0 trim1 trim2 trim3 trim4 trim5
* each centre tap joins its CMFB amplifier's input
xcore vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 trim0 trim1 trim2 trim3 trim4 trim5 cm_i cm_i cm_q cm_q iqvga_core
.ends iqvga

* Centre taps (cm_i, cm_q, on the array) and CMFB inputs (ota_i, ota_q) are separate ports,
* so that the cmfb bench can break each common-mode loop between them.
.subckt iqvga_core vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 trim0 trim1 trim2 trim3 trim4 trim5 cm_i ota_i cm_q ota_q

xpins t1 t2 t3 t4 g1 g2 g3 g4 vdd vss pin_buffer
xbias vbn vbf vbo vcmref vdd vss bias
xarray inp_i inn_i inp_q inn_q dp_i dn_i cm_i dp_q dn_q cm_q g1 g2 g3 g4 vbn vdd vss gain_array
xload_i dp_i dn_i ota_i vcmref vbo g1 g2 vdd vss load_cmfb
xload_q dp_q dn_q ota_q vcmref vbo g1 g2 vdd vss load_cmfb
xfol_i dp_i dn_i outp_i outn_i vbf vdd vss follower
xfol_q dp_q dn_q outp_q outn_q vbf vdd vss follower

* gain trim, I's held at mid-scale so that both inputs carry the same shunt
xtrim_i inp_i inn_i vss vss vss vss vss vdd vdd vss trim_dac
xtrim_q inp_q inn_q trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_dac

* estimated wire loads between blocks
* The drawn gain array carries its own wiring, gate lines included, in its extraction.
cw_vbn vbn vss 40f
cw_vbf vbf vss 40f
cw_vbo vbo vss 30f
cw_vcmref vcmref vss 20f
* core outputs and centre taps, array to load and follower
cw_dp_i dp_i vss 15f
cw_dn_i dn_i vss 15f
cw_dp_q dp_q vss 15f
cw_dn_q dn_q vss 15f
cw_cm_i cm_i vss 10f
cw_cm_q cm_q vss 10f
* inputs and outputs to their pads or neighbours
cw_inp_i inp_i vss 20f
cw_inn_i inn_i vss 20f
cw_inp_q inp_q vss 20f
cw_inn_q inn_q vss 20f
cw_outp_i outp_i vss 25f
cw_outn_i outn_i vss 25f
cw_outp_q outp_q vss 25f
cw_outn_q outn_q vss 25f
.ends iqvga_core
