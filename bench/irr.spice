irr: image rejection from I/Q mismatch at 100 MHz, five codes
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

.control
set num_threads=1

* Q lags I by 90 degrees, as in use, so that coupling between the channels is seen
alter vs_qp acphase = -90
alter vs_qn acphase = -90

* Each code sets its pin source with alter, since a reset reloads the whole circuit (a quarter
* of the run with the array extracted).
let supply = @vsup[dc]
foreach code 0 1 2 3 4
  * thermometer code: one more pin high at each step
  if $code > 0
    alter vt$code dc = $&supply
  end
  ac lin 1 100e6 100e6

  * gains referred to the sources behind the 50 ohm resistors
  let h_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let h_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))
  let ratio = h_q/h_i
  let irr_db = db((1+ratio)/(1-ratio))
  print irr_db

  * Each gain is referred to its own source, so the phase of h_q/h_i is the phase error itself.
  let amp_error_db = db(ratio)
  let phase_error_deg = 180/pi*cph(ratio)
  print amp_error_db
  print phase_error_deg
end
.endc
.end
