sweep: gain of code 0 and 1 against frequency
.include bench/rig.spice
.include bench/pins.spice
vsup vdd 0 {vdd}
.control
set num_threads=1
foreach code 0 1
  if $code > 0
    alterparam c$code=1
  end
  reset
  ac lin 6 0.02e6 100e6
  let h = db((v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i)))
  print frequency h
end
.endc
.end
