function: whole IP from power-up with quadrature tones, pins walked through the five codes
.include bench/rig.spice

* supply and input common mode ramp up over 1 us from every node at 0 V
.param inramp=1 tramp=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* 20 MHz tones sized for 0.5 Vppd out at +12 dB
.param amp_i=62.9m amp_q=62.9m

* Pins step one by one through 1 kohm with 0.5 ns edges, 0.5 us apart. The outputs settle by
* 1.4 us (ss_cold) and within 0.1 us of each pin edge, so the post script skips 0.6 us after the
* ramp and 0.2 us after each edge, and each code keeps five tone periods and the common-mode
* window of 100 ns after its edge.
vt1 pt1 0 pwl(0 0 1.9u 0 1.9005u {vdd})
vt2 pt2 0 pwl(0 0 2.4u 0 2.4005u {vdd})
vt3 pt3 0 pwl(0 0 2.9u 0 2.9005u {vdd})
vt4 pt4 0 pwl(0 0 3.4u 0 3.4005u {vdd})
rt1 pt1 t1 1k
rt2 pt2 t2 1k
rt3 pt3 t3 1k
rt4 pt4 t4 1k

* trim pins at mid-scale, trim5 rising with the supply
vtrim5 ptrim5 0 pwl(0 0 {tramp} {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 ptrim5 trim5 1k

* Gear integration and the KLU solver: with the drawn array extracted, the trapezoidal rule and
* the default solver took about 13 minutes a run, and these about a quarter of that.
.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3.9u 0 1n uic

* headroom of the loads and of the tail and follower sinks
* Once the array is extracted, signoff renames a path that starts at xarray (xcore_i.sp becomes
* xcore_i_sp), so the array's part of each tail path is held in a variable of its own.
set tail_pi = xarray.xcore_i.sp
set tail_ni = xarray.xcore_i.sn
set tail_pq = xarray.xcore_q.sp
set tail_nq = xarray.xcore_q.sn
let load_vsd_pi = v(vdd) - v(xdut.xcore.dp_i)
let load_vsd_ni = v(vdd) - v(xdut.xcore.dn_i)
let load_vsd_pq = v(vdd) - v(xdut.xcore.dp_q)
let load_vsd_nq = v(vdd) - v(xdut.xcore.dn_q)
let sink_vds_tail_pi = v(xdut.xcore.$tail_pi)
let sink_vds_tail_ni = v(xdut.xcore.$tail_ni)
let sink_vds_tail_pq = v(xdut.xcore.$tail_pq)
let sink_vds_tail_nq = v(xdut.xcore.$tail_nq)
let sink_vds_fol_pi = v(outp_i)
let sink_vds_fol_ni = v(outn_i)
let sink_vds_fol_pq = v(outp_q)
let sink_vds_fol_nq = v(outn_q)

wrdata function.dat v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sip_i) v(sin_i) v(sip_q) v(sin_q) v(t1) v(t2) v(t3) v(t4) load_vsd_pi load_vsd_ni load_vsd_pq load_vsd_nq sink_vds_tail_pi sink_vds_tail_ni sink_vds_tail_pq sink_vds_tail_nq sink_vds_fol_pi sink_vds_fol_ni sink_vds_fol_pq sink_vds_fol_nq
.endc
.end
