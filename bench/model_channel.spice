model_channel: I and Q channel models with the parameters of this run's block simulations
.control
pre_osdi build/model/channel.osdi
.endc

* model cards channel_i and channel_q, the supply of this corner and the sweep's density
.include model_run.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

* sources as in the rig
vs_cm scm 0 dc 1.05
vs_ip sip_i scm dc 0 ac 0.5
vs_in sin_i scm dc 0 ac -0.5
vs_qp sip_q scm dc 0 ac 0.5 -90
vs_qn sin_q scm dc 0 ac -0.5 -90
rs_ip sip_i inp_i 50
rs_in sin_i inn_i 50
rs_qp sip_q inp_q 50
rs_qn sin_q inn_q 50

ni inp_i inn_i outp_i outn_i t1 t2 t3 t4 vdd 0 channel_i
nq inp_q inn_q outp_q outn_q t1 t2 t3 t4 vdd 0 channel_q

* mixer load, already in the parameters; it only gives the outputs their usual load
cl_ip outp_i 0 300f
cl_in outn_i 0 300f
cl_qp outp_q 0 300f
cl_qn outn_q 0 300f
rl_i outp_i outn_i 2k
rl_q outp_q outn_q 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach code 0 1 2 3 4
  if $code > 0
    alterparam c$code=1
  end
  reset

  * gain to 1 GHz, with a point on 100 MHz
  ac dec $&points_per_decade 1e6 1e9
  let model_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let model_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))
  let model_i_re = real(model_i)
  let model_i_im = imag(model_i)
  let model_q_re = real(model_q)
  let model_q_im = imag(model_q)
  wrdata gain_$code model_i_re model_i_im model_q_re model_q_im

  * image-rejection band, 1 to 200 MHz; ngspice spaces the points to end on 200 MHz
  ac dec $&points_per_decade 1e6 200e6
  let model_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let model_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))
  let model_i_re = real(model_i)
  let model_i_im = imag(model_i)
  let model_q_re = real(model_q)
  let model_q_im = imag(model_q)
  wrdata band_$code model_i_re model_i_im model_q_re model_q_im
end
.endc
.end
