datasheet: supply current, input impedance and output noise at every code
.include bench/rig.spice
.include bench/pins.spice

vsup vdd 0 {vdd}

.control
set num_threads=1
op
let supply_ma = -i(vsup)*1e3
echo "supply_ma = $&supply_ma"

* input admittance of I between the pins: conductance at 1 MHz, capacitance from 20 MHz
ac lin 1 1e6 1e6
let yin = ((v(sip_i)-v(inp_i))/50)/(v(inp_i)-v(inn_i))
let gin_us = 1e6*real(yin)
echo "gin_us = $&gin_us"
ac lin 1 20e6 20e6
let yin = ((v(sip_i)-v(inp_i))/50)/(v(inp_i)-v(inn_i))
let cin_ff = 1e15*imag(yin)/(2*pi*20e6)
echo "cin_ff = $&cin_ff"

* differential output noise density of I at 1 and 20 MHz, with each device's share for the post script
foreach code 0 1 2 3 4
  if $code > 0
    alterparam c$code=1
    reset
  end
  foreach freq 1 20
    noise v(outp_i,outn_i) vs_ip lin 1 {$freq}e6 {$freq}e6 1
    print all > noise_c{$code}_{$freq}mhz.txt
    let density_nv = 1e9*onoise_spectrum
    echo "noise_nv_c{$code}_{$freq}mhz = $&density_nv"
  end
end
.endc
.end
