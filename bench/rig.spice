* rig: IP with its baseband sources and mixer load
.include netlist/iqvga.spice
* the cells a configuration does not list, as schematics
.include netlist/pin_buffer.spice
.include netlist/bias.spice
.include netlist/load_cmfb.spice
.include netlist/follower.spice
.include netlist/trim_dac.spice

* baseband sources, 50 ohm each side at 1.05 V; I is a cosine, Q a sine
* Benches refer every gain to the source voltage (sip - sin), not to the IP's pins, so that a
* shunt across the pins is seen.
* With inramp=1 the input common mode rises with the supply over tramp, as the driving DAC's
* would, so that a power-up starts with every node at 0 V.
.param amp_i=0 amp_q=0 ftone=20e6 cload=300f phase_i=90 inramp=0 tramp=1u
vs_cm scm 0 dc 1.05 pwl(0 {1.05*(1-inramp)} {tramp} 1.05)
vs_ip sip_i scm dc 0 ac 0.5 sin(0 {amp_i/2} {ftone} 0 0 {phase_i})
vs_in sin_i scm dc 0 ac -0.5 sin(0 {-amp_i/2} {ftone} 0 0 {phase_i})
vs_qp sip_q scm dc 0 ac 0.5 sin(0 {amp_q/2} {ftone} 0 0 0)
vs_qn sin_q scm dc 0 ac -0.5 sin(0 {-amp_q/2} {ftone} 0 0 0)
rs_ip sip_i inp_i 50
rs_in sin_i inn_i 50
rs_qp sip_q inp_q 50
rs_qn sin_q inn_q 50

xdut vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q t1 t2 t3 t4 trim0 trim1 trim2 trim3 trim4 trim5 iqvga

* mixer load
cl_ip outp_i 0 {cload}
cl_in outn_i 0 {cload}
cl_qp outp_q 0 {cload}
cl_qn outn_q 0 {cload}
rl_i outp_i outn_i 2k
rl_q outp_q outn_q 2k
