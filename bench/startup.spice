startup: bias start-up and output common mode after supply ramps of 1 us and 1 ms from every node at 0 V
.include bench/rig.spice
.include bench/pins.spice

* the op below sees the dc value; each transient sees the ramp
.param inramp=1 tramp=1u
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference: the conducting operating point at this corner
op
wrdata startup_ref.dat i(vsup)

* 1 us ramp
tran 20n 21u 0 20n uic
wrdata startup_fast.dat i(vsup) v(outp_i) v(outn_i) v(outp_q) v(outn_q)

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.5u 1.02m 0 0.5u uic
wrdata startup_slow.dat i(vsup) v(outp_i) v(outn_i) v(outp_q) v(outn_q)
.endc
.end
