hd3: third harmonic at 0.5 Vppd output and 20 MHz, five codes
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Once the array is extracted, signoff renames a path that starts at xarray (xcore_i.sp becomes
* xcore_i_sp), so the array's part of each tail path is held in a variable of its own.
set tail_ip = xarray.xcore_i.sp
set tail_in = xarray.xcore_i.sn
set tail_qp = xarray.xcore_q.sp
set tail_qn = xarray.xcore_q.sn

foreach code 0 1 2 3 4
  * thermometer code: one more pin high at each step
  if $code > 0
    alterparam c$code=1
  end

  * source amplitude sized from this code's gain at 20 MHz
  * Both tones start at zero phase, so the transient starts smoothly from the operating point.
  alterparam phase_i=0
  alterparam amp_i=0
  alterparam amp_q=0
  reset
  ac lin 1 20e6 20e6
  let mag_i = abs((v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i)))
  let mag_q = abs((v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q)))
  let drive_i = 0.25/mag_i
  let drive_q = 0.25/mag_q
  set drive = ( "$&drive_i" "$&drive_q" )
  alterparam amp_i=$drive[1]
  alterparam amp_q=$drive[2]
  reset

  * tail saturation voltage at the operating point
  * Extraction renumbers the tails, so the bias's vbn diode stands in for them. At the operating
  * point it reads 5.1 to 8.7 mV below the tails' VDSAT over the five corners, schematic or
  * extracted, so 10 mV is added and the margin printed is at most 5 mV short of the tails' own.
  op
  let sat_v = @m.xdut.xcore.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat] + 10m
  set sat = "$&sat_v"

  tran 0.2n 300n 0 0.2n
  wrdata hd3_c{$code}.dat v(outp_i) v(outn_i) v(outp_q) v(outn_q)
  meas tran low_ip min v(xdut.xcore.$tail_ip) from=100n to=300n
  meas tran low_in min v(xdut.xcore.$tail_in) from=100n to=300n
  meas tran low_qp min v(xdut.xcore.$tail_qp) from=100n to=300n
  meas tran low_qn min v(xdut.xcore.$tail_qn) from=100n to=300n
  let tail_margin_v = min(low_ip, low_in) - $sat
  print tail_margin_v
  let tail_margin_v = min(low_qp, low_qn) - $sat
  print tail_margin_v
end
.endc
.end
