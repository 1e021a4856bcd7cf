load: gain and phase at 100 MHz as the mixer load moves from 200 to 400 fF per side
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

.control
set num_threads=1
foreach code 0 1 2 3 4
  * thermometer code: one more pin high at each step
  if $code > 0
    alterparam c$code=1
  end

  alterparam cload=200f
  reset
  ac lin 1 100e6 100e6
  let h_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let h_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))
  let mag_i = db(h_i)
  let mag_q = db(h_q)
  let ph_i = 180/pi*cph(h_i)
  let ph_q = 180/pi*cph(h_q)
  set light = ( "$&mag_i" "$&mag_q" "$&ph_i" "$&ph_q" )

  alterparam cload=400f
  reset
  ac lin 1 100e6 100e6
  let h_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))
  let h_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))

  * both figures as magnitudes, so a change of either sign is judged
  let gain_change_db = abs(db(h_i) - $light[1])
  print gain_change_db
  let gain_change_db = abs(db(h_q) - $light[2])
  print gain_change_db
  let phase_change_deg = abs(180/pi*cph(h_i) - $light[3])
  print phase_change_deg
  let phase_change_deg = abs(180/pi*cph(h_q) - $light[4])
  print phase_change_deg
end
.endc
.end
