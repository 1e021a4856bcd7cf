pin_edges: switch-gate edges of the pin buffer into its gate load and three times it
vsup vdd 0 {vdd}

* all four pins rise at 100 ns and fall at 500 ns, through 1 kohm with 0.5 ns edges
vt pt 0 pwl(0 0 100n 0 100.5n {vdd} 500n {vdd} 500.5n 0)
rt1 pt t1 1k
rt2 pt t2 1k
rt3 pt t3 1k
rt4 pt t4 1k
xdut t1 t2 t3 t4 g1 g2 g3 g4 vdd 0 pin_buffer

* Each line's load: the midpoint switches of both channels (1.5 um fingers of gain_array, load
* times their count) with their midpoints at 0.35 V, the switched poles' pfets of load_cmfb on g1
* and g2, and the wiring that the array's extraction puts on each line.
.param load=1
vmid mid 0 0.35
xs1 mid g1 mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m={16*load} ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2 mid g2 mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m={30*load} ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3 mid g3 mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m={48*load} ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4 mid g4 mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m={112*load} ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 vdd g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 m={4*load} ad=2.32 as=3.48 pd=17.16 ps=25.74
xp2 vdd g2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 m={4*load} ad=2.32 as=3.48 pd=17.16 ps=25.74
cw1 g1 0 {35f*load}
cw2 g2 0 {112f*load}
cw3 g3 0 {104f*load}
cw4 g4 0 {91f*load}

* Per line and load: 10 to 90 % edge times, time from the pin edge to within 1 % of the rail,
* the wrong-way step at the start of each edge, and the distance from each rail at the end.
.control
set num_threads=1
foreach factor 1 3
  if $factor > 1
    alterparam load=$factor
    reset
  end
  tran 0.05n 900n 0 0.05n
  meas tran top FIND v(vdd) AT=90n
  let low = 0.1*top
  let high = 0.9*top
  let near_low = 0.01*top
  let near_high = 0.99*top
  foreach line 1 2 3 4
    meas tran rise TRIG v(g{$line}) VAL=$&low RISE=1 TARG v(g{$line}) VAL=$&high RISE=1
    meas tran fall TRIG v(g{$line}) VAL=$&high FALL=1 TARG v(g{$line}) VAL=$&low FALL=1
    meas tran up WHEN v(g{$line})=$&near_high RISE=1
    meas tran down WHEN v(g{$line})=$&near_low FALL=1
    meas tran before_rise FIND v(g{$line}) AT=99n
    meas tran before_fall FIND v(g{$line}) AT=499n
    meas tran least MIN v(g{$line}) FROM=99n TO=499n
    meas tran most MAX v(g{$line}) FROM=499n TO=899n
    meas tran end_high FIND v(g{$line}) AT=495n
    meas tran end_low FIND v(g{$line}) AT=895n
    let edge_ns = 1e9*rise
    print edge_ns
    let edge_ns = 1e9*fall
    print edge_ns
    let settle_ns = 1e9*(up - 100.25e-9)
    print settle_ns
    let settle_ns = 1e9*(down - 500.25e-9)
    print settle_ns
    let kick_mv = 1e3*(before_rise - least)
    print kick_mv
    let kick_mv = 1e3*(most - before_fall)
    print kick_mv
    let rail_mv = 1e3*(top - end_high)
    print rail_mv
    let rail_mv = 1e3*end_low
    print rail_mv
  end
end
.endc
.end
