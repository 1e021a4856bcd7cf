model_blocks: gain core and follower blocks for the channel model, and the whole IP through the rig
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

* gain core block, both channels
* The followers and their mixer loads are the core's load, as in the IP. Sources as in the rig,
* 50 ohm each side at 1.05 V, Q a quarter period behind I.
vcore_cm core_scm 0 dc 1.05
vcore_ip core_sip_i core_scm dc 0 ac 0.5
vcore_in core_sin_i core_scm dc 0 ac -0.5
vcore_qp core_sip_q core_scm dc 0 ac 0.5 -90
vcore_qn core_sin_q core_scm dc 0 ac -0.5 -90
rcore_ip core_sip_i core_inp_i 50
rcore_in core_sin_i core_inn_i 50
rcore_qp core_sip_q core_inp_q 50
rcore_qn core_sin_q core_inn_q 50

* channel inputs
ccore_inp_i core_inp_i 0 20f
ccore_inn_i core_inn_i 0 20f
ccore_inp_q core_inp_q 0 20f
ccore_inn_q core_inn_q 0 20f
xcore_trim_i core_inp_i core_inn_i 0 0 0 0 0 vdd vdd 0 trim_dac
xcore_trim_q core_inp_q core_inn_q trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 trim_dac

* gain pins from the same pin sources, through their own 1 kohm
rcore_t1 pt1 core_t1 1k
rcore_t2 pt2 core_t2 1k
rcore_t3 pt3 core_t3 1k
rcore_t4 pt4 core_t4 1k

xcore_pins core_t1 core_t2 core_t3 core_t4 core_g1 core_g2 core_g3 core_g4 vdd 0 pin_buffer
xcore_bias core_vbn core_vbf core_vbo core_vcmref vdd 0 bias
xcore_array core_inp_i core_inn_i core_inp_q core_inn_q core_dp_i core_dn_i core_cm_i core_dp_q core_dn_q core_cm_q
+ core_g1 core_g2 core_g3 core_g4 core_vbn vdd 0 gain_array
xcore_load_i core_dp_i core_dn_i core_cm_i core_vcmref core_vbo core_g1 core_g2 vdd 0 load_cmfb
xcore_load_q core_dp_q core_dn_q core_cm_q core_vcmref core_vbo core_g1 core_g2 vdd 0 load_cmfb
xcore_fol_i core_dp_i core_dn_i core_outp_i core_outn_i core_vbf vdd 0 follower
xcore_fol_q core_dp_q core_dn_q core_outp_q core_outn_q core_vbf vdd 0 follower

* wire loads as estimated in the top level
ccore_vbn core_vbn 0 40f
ccore_vbf core_vbf 0 40f
ccore_vbo core_vbo 0 30f
ccore_vcmref core_vcmref 0 20f
ccore_dp_i core_dp_i 0 15f
ccore_dn_i core_dn_i 0 15f
ccore_dp_q core_dp_q 0 15f
ccore_dn_q core_dn_q 0 15f
ccore_cm_i core_cm_i 0 10f
ccore_cm_q core_cm_q 0 10f
ccore_outp_i core_outp_i 0 25f
ccore_outn_i core_outn_i 0 25f
ccore_outp_q core_outp_q 0 25f
ccore_outn_q core_outn_q 0 25f

* mixer loads of the core's followers
ccore_lp_i core_outp_i 0 300f
ccore_ln_i core_outn_i 0 300f
ccore_lp_q core_outp_q 0 300f
ccore_ln_q core_outn_q 0 300f
rcore_l_i core_outp_i core_outn_i 2k
rcore_l_q core_outp_q core_outn_q 2k

* follower blocks, one a channel, with their own bias
* Each is driven through 1 kohm, about the core's output resistance, from the bias's vcmref,
* which is where the CMFB holds the core output. Its gain is taken from its own gate.
xfol_bias fol_vbn fol_vbf fol_vbo fol_vcmref vdd 0 bias
cfol_vbf fol_vbf 0 40f
cfol_vcmref fol_vcmref 0 20f
vfol_ip fol_sp_i fol_vcmref dc 0 ac 0.5
vfol_in fol_sn_i fol_vcmref dc 0 ac -0.5
vfol_qp fol_sp_q fol_vcmref dc 0 ac 0.5 -90
vfol_qn fol_sn_q fol_vcmref dc 0 ac -0.5 -90
rfol_ip fol_sp_i fol_dp_i 1k
rfol_in fol_sn_i fol_dn_i 1k
rfol_qp fol_sp_q fol_dp_q 1k
rfol_qn fol_sn_q fol_dn_q 1k
cfol_dp_i fol_dp_i 0 15f
cfol_dn_i fol_dn_i 0 15f
cfol_dp_q fol_dp_q 0 15f
cfol_dn_q fol_dn_q 0 15f

xfol_i fol_dp_i fol_dn_i fol_outp_i fol_outn_i fol_vbf vdd 0 follower
xfol_q fol_dp_q fol_dn_q fol_outp_q fol_outn_q fol_vbf vdd 0 follower

cfol_outp_i fol_outp_i 0 25f
cfol_outn_i fol_outn_i 0 25f
cfol_outp_q fol_outp_q 0 25f
cfol_outn_q fol_outn_q 0 25f
cfol_lp_i fol_outp_i 0 300f
cfol_ln_i fol_outn_i 0 300f
cfol_lp_q fol_outp_q 0 300f
cfol_ln_q fol_outn_q 0 300f
rfol_l_i fol_outp_i fol_outn_i 2k
rfol_l_q fol_outp_q fol_outn_q 2k

.csparam supply = {vdd}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Q lags I by 90 degrees, as in use, so that coupling between the channels is seen
alter vs_qp acphase = -90
alter vs_qn acphase = -90

* Pins are walked with alter, not alterparam, because a reset of this deck costs more than its
* analysis.
foreach code 0 1 2 3 4
  * thermometer code: one more pin high at each step
  if $code > 0
    alter vt$code dc = $&supply
  end

  * Eight points a decade put one exactly on 100 MHz. The whole IP shares the sweep, and only its
  * 100 MHz point is used.
  ac dec 8 1e6 1e9

  * core referred to its sources, follower to its own gate, IP to its sources
  let core_i = (v(core_dp_i)-v(core_dn_i))/(v(core_sip_i)-v(core_sin_i))
  let core_q = (v(core_dp_q)-v(core_dn_q))/(v(core_sip_q)-v(core_sin_q))
  let fol_i = (v(fol_outp_i)-v(fol_outn_i))/(v(fol_dp_i)-v(fol_dn_i))
  let fol_q = (v(fol_outp_q)-v(fol_outn_q))/(v(fol_dp_q)-v(fol_dn_q))
  let ip_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let ip_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))

  let core_i_re = real(core_i)
  let core_i_im = imag(core_i)
  let core_q_re = real(core_q)
  let core_q_im = imag(core_q)
  let fol_i_re = real(fol_i)
  let fol_i_im = imag(fol_i)
  let fol_q_re = real(fol_q)
  let fol_q_im = imag(fol_q)
  let ip_i_re = real(ip_i)
  let ip_i_im = imag(ip_i)
  let ip_q_re = real(ip_q)
  let ip_q_im = imag(ip_q)
  wrdata blocks_$code core_i_re core_i_im core_q_re core_q_im fol_i_re fol_i_im fol_q_re fol_q_im ip_i_re ip_i_im ip_q_re ip_q_im
end
.endc
.end
