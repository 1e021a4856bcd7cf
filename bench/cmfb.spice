cmfb: common-mode loop gain of each channel by Tian's method
* The loop is broken between each centre tap and its OTA input. It is a single loop, so its
* return ratio is the same at this break as at the OTA output inside load_cmfb.
.include netlist/iqvga.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

* baseband inputs at their common mode through 50 ohm
vs_cm scm 0 1.05
rs_ip scm inp_i 50
rs_in scm inn_i 50
rs_qp scm inp_q 50
rs_qn scm inn_q 50

* the IP with each centre tap kept apart from its CMFB input for the probes
xcore vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 trim0 trim1 trim2 trim3 trim4 trim5 tap_i ota_i tap_q ota_q iqvga_core

* mixer load
cl_ip outp_i 0 300f
cl_in outn_i 0 300f
cl_qp outp_q 0 300f
cl_qn outn_q 0 300f
rl_i outp_i outn_i 2k
rl_q outp_q outn_q 2k

* probes: series voltage and shunt current injection on each tap
.param vac_i=0 iac_i=0 vac_q=0 iac_q=0
vp_i ota_i tap_i dc 0 ac {vac_i}
ip_i 0 tap_i dc 0 ac {iac_i}
vp_q ota_q tap_q dc 0 ac {vac_q}
ip_q 0 tap_q dc 0 ac {iac_q}

.control
set num_threads=1
foreach channel i q
  * voltage injection
  alterparam vac_$channel=1
  alterparam iac_$channel=0
  reset
  ac dec 20 1 10e9
  let tv = -v(tap_$channel)/v(ota_$channel)

  * current injection
  alterparam vac_$channel=0
  alterparam iac_$channel=1
  reset
  ac dec 20 1 10e9
  let ti = -(1 + i(vp_$channel))/i(vp_$channel)

  * return ratio from both, then margin at unity gain
  let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac deg_unity find loop_deg when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=10
  let pm_deg = 180 + deg_unity
  print pm_deg
  print dc_gain_db
  alterparam vac_$channel=0
  alterparam iac_$channel=0
  destroy all
end

* OTA output devices at the operating point
op
let ota_n = abs(@m.xcore.xload_i.xmo2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xload_i.xmo2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota_p = abs(@m.xcore.xload_i.xmo4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xload_i.xmo4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print @m.xcore.xload_i.xmo2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xload_i.xmo2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xload_i.xmo4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xload_i.xmo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ota_margin_v = min(ota_n, ota_p)
print ota_margin_v
.endc
.end
