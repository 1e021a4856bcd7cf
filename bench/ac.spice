ac: gain, 3 dB steps and bandwidth of both channels, five codes
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Made before the first analysis, these live in the const plot and so survive each new ac plot.
let last_i = 0
let last_q = 0
foreach code 0 1 2 3 4
  * thermometer code: one more pin high at each step
  if $code > 0
    alterparam c$code=1
  end
  reset
  ac dec 50 1e6 5e9
  let h_i = db((v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i)))
  let h_q = db((v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q)))
  * sweep kept for the datasheet's plot
  let phase_i = 180/pi*cph((v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i)))
  let phase_q = 180/pi*cph((v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q)))
  wrdata ac_c{$code}.dat h_i h_q phase_i phase_q
  meas ac gain_i find h_i at=100e6
  meas ac gain_q find h_q at=100e6
  let gain_db = gain_i
  print gain_db
  let gain_db = gain_q
  print gain_db
  if $code > 0
    let step_db = gain_i - last_i
    print step_db
    let step_db = gain_q - last_q
    print step_db
  end
  let last_i = gain_i
  let last_q = gain_q

  * bandwidth against the gain at 1 MHz, top code only
  if $code = 4
    meas ac flat_i find h_i at=1e6
    meas ac flat_q find h_q at=1e6
    let drop_i = h_i - flat_i
    let drop_q = h_q - flat_q
    meas ac f3_i when drop_i=-3 fall=1
    meas ac f3_q when drop_q=-3 fall=1
    let bw_mhz = f3_i/1e6
    print bw_mhz
    let bw_mhz = f3_q/1e6
    print bw_mhz
  end
end
.endc
.end
