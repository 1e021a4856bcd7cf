# IQVGA

IQVGA is a matched pair of baseband variable-gain drivers, I and Q, that sits between the
transmit DACs and the up-conversion mixer of a millimetre-wave backhaul transmitter in SKY130.
Its main figure is image rejection: at least 35 dBc at every gain step, over corners and
mismatch, without trim. Gain runs from 0 to +12 dB in 3 dB steps, set by four static
thermometer pins. A six-bit shunt DAC at each channel's input, set by the search logic trim_sar
from the transmitter's loopback, trims Q's gain against I's at each step.

Each channel is an nfet_01v8_lvt differential pair with split tails and a res_high_po
degeneration array across its sources. The array has five segments (S0 always on, S1 to S4
switched by the pins). Each segment is a set of parallel strings, and each string is a leg of one
to four units, an NMOS switch at the string's midpoint (a virtual ground) and a second leg. A
string of k units a side has 12/k switch fingers of one 1.5 um device, so Ron/R is the same in
every string and the steps hold whatever Ron does. Every gain-setting resistor is built from one
0.51 kohm unit (4 by 5 um). The degeneration's loop gain gm times R_S/2 runs from about 7 at 0 dB
to 1 at +12 dB, and the segments are solved at 10 MHz, so the gain rests on resistor ratios over
the whole band. The load is a pfet_01v8_lvt pair at L = 0.75 um with R_L across it, and its own
output resistance is 6.7 to 9.9 times R_L/2. R_L's centre tap feeds a five-transistor CMFB
amplifier, sized for offset, since its offset was the largest random I/Q error. Two MIM
capacitors at each core output, switched in at the 0 dB and +3 dB codes, hold the low codes as
flat as the high ones over the band. Body-tied lvt source followers in their own p-wells drive the
mixer. One constant-gm bias on the pair's own device type serves both channels, and the output
common-mode reference is vdd/4 plus the VGS of a replica follower. The pin buffer ramps the
switch gates over 36 to 70 ns, so a step up barely moves the output common mode. Each input
carries a trim_dac, six binary-weighted res_high_po strings across the pins with pfet_01v8_lvt
switches at their midpoints. I's is held at mid-scale and Q's takes trim[5:0].

```
 trim[5:0] (from trim_sar) --> trim_dac (Q); trim_dac (I) held at 100000, each across its channel's inputs
 t1..t4 --> pin_buffer (RC gate edges) --> g1..g4 (both channels; g1, g2 also to the switched poles in load_cmfb)
                              |
 inp_i/inn_i --> +------- gain_array -------+ dp_i/dn_i, cm_i --> load_cmfb (I) --> follower (I) --> outp_i/outn_i
 inp_q/inn_q --> | I core | Q core, one array| dp_q/dn_q, cm_q --> load_cmfb (Q) --> follower (Q) --> outp_q/outn_q
                 +---------------------------+
 bias --> vbn (tails), vbf (follower sinks), vbo (CMFB amplifiers), vcmref (output common mode)
```

## Results

The datasheet (`doc/datasheet.rst`) gives every row with its minimum, typical and maximum over
the corners, the schematic and the extracted array side by side, the gain over the band, the
error budget against the runs with the random error split by block, and what an integrator needs
beyond the rows (input impedance, output noise, supply current, the outputs at power-up). The
table below is the worst of each row from `signoff run signoff/iqvga.toml` in `.ci/run` on a clean
clone of commit 4f2de90 (2026-12-20), with the gain array drawn and extracted (capacitance only),
every other cell as its schematic, and Q's trim at mid-scale. *Model* marks a figure of the
Verilog-A channel model.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Image rejection at 100 MHz, every step, 30 samples | at least 35 dBc | 50.04 dBc | ss_hot, sample 2 | met, 15.0 dB margin |
| The same held 3 dB above the row (irr_margin, project row) | at least 38 dBc | 50.04 dBc | ss_hot, sample 2 | met |
| Image rejection without mismatch (irr_systematic, project row) | at least 49 dBc | 61.78 dBc | ss_hot | met |
| -3 dB bandwidth at +12 dB | at least 300 MHz | 533.2 MHz | ss_hot | met |
| Each 3 dB step at 100 MHz | 2.5 to 3.5 dB | 2.883 to 3.189 dB | ss_cold, ff_hot | met |
| Each 3 dB step from 1 to 200 MHz (step_band, project row) | 2.5 to 3.5 dB | 2.772 to 3.199 dB | ss_cold, ff_hot | met |
| Gain of each code from 1 to 200 MHz, greatest less least (flatness, project row) | at most 1.0 dB | 0.517 dB | ss_hot, +12 dB | met |
| Gain at 100 MHz, reported | none | -0.92 to 12.08 dB | ss_hot, ff_cold | reported |
| HD3 at 0.5 Vppd, 20 MHz | at most -40 dBc | -46.39 dBc | ss_cold | met |
| Gain change, load 200 to 400 fF | at most 0.2 dB | 0.0032 dB | ss_cold | met |
| Phase change, load 200 to 400 fF | at most 2 deg | 0.702 deg | ss_hot | met |
| Power | at most 18 mW at tt | 14.15 mW | tt | met |
| Whole circuit from power-up, image rejection, tt | at least 35 dBc | 76.97 dBc | tt | met |
| Whole circuit from power-up, image rejection | at least 35 dBc | 73.17 dBc | ss_hot | met |
| Whole circuit, 5 samples a corner (function_mismatch, project row) | at least 35 dBc | 49.06 dBc | ss_hot, sample 2 | met |
| Whole circuit, steps at 20 MHz (function_step, project row) | 2.5 to 3.5 dB | 2.887 to 3.172 dB | ss_cold, ff_hot | met |
| Output common-mode excursion at a rising pin edge (gain_change_cm, project row) | at most 20 mV | 10.99 mV | ss_hot | met on rising edges, failing on falling edges |
| Output common mode | 0.3 to 0.7 V | 0.412 to 0.505 V | ss_hot, ff_cold | met |
| Output common mode after the supply ramps (startup_cm, project row) | 0.3 to 0.7 V | 0.412 to 0.505 V | ss_hot, ff_cold | met |
| CMFB phase margin | at least 60 deg | 72.51 deg | ff_cold | met |
| Bias settling after 1 us and 1 ms ramps | at most 10 us | 0.578 us | ss_hot | met |
| *Model* against the transistors, gain at 100 MHz | at most 0.25 dB | 0.0024 dB | ss_cold | met |
| *Model* image rejection 1 to 200 MHz, tt, 30 samples (stretch) | at least 40 dBc | 47.37 dBc | tt, sample 30 | met |
| Image rejection after trim, tt, 30 samples (trim_irr, project row) | at least 50 dBc | 59.55 dBc | tt, sample 1 | met |
| Image rejection after trim, 5 samples at each other corner (trim_irr_corners, project row) | at least 50 dBc | 58.16 dBc | ss_hot, sample 1 | met |
| trim_sar bench, failed checks | 0 | 0 of 406 | | met |
| trim_sar outputs unknown after reset | 0 | 0 | | met |
| trim_sar flow: violations, setup and hold slack (slow and fast, 5 % derate) | 0, at least 0, at least 0 | 0, 6.014 ns, 0.212 ns | | met |

The last line of that run was SIGNOFF PASS, with all three planted faults caught. `signoff run
signoff/gain_array.toml` judges the drawn array alone (zero DRC errors in Magic and KLayout, an
LVS match, and the locked array_irr row, 53.29 dBc at worst over 30 samples at tt) and ended
SIGNOFF PASS in the same run, its planted fault caught. The whole `.ci/run` took 21 min 16 s on 8
cores and 147 CPU-minutes. Outside CI, the trim search over 30 samples at ss_hot (`make
trim-record CORNER=ss_hot`) leaves every part at 56.48 dBc or more, and the six crossed corners
of `make crossed` hold every row of the short benches (HD3 -45.35 dBc at worst). The plan's own
targets that the design does not meet, the parts not built yet (the power-down mode, and
every cell but the gain array drawn) and the open findings of the latest design review are in
`signoff/pending`, which CI prints.

The gain array is drawn by `layout/gain_array.py` from the strings and loads that it reads in
`netlist/gain_array.spice` (200.0 by 296.1 um, 340 units of which 92 are dummies,
`doc/gain_array.png`). Each channel's input pair is split into two rows, one under the array and
one over it, and met5 spines carry each source between them. Q's wiring is the mirror image of
I's. The script prints the effective series resistance that the straps add to each source at
+12 dB, 0.47 to 0.50 ohm against the limit of 1 % of R_S4/2 (0.53 ohm), and 0.0024 ohm at most
between I and Q.

## Gain trim

`netlist/trim_dac.spice` is six binary-weighted res_high_po shunt strings with an LSB of 14 uS at
tt (0.14 % of gain against the 100 ohm source), each with a pfet_01v8_lvt switch at its midpoint
in its own n-well, so the switch sees 1.05 V of VSG at every corner. `make sizing` prints Ron/R
of every bit at every corner (4.4 to 5.3 %). Mid-scale costs 0.38 dB of gain in both channels at
tt.

`rtl/trim_sar.sv` keeps one code for each gain step, selected by the number of gain pins high,
and runs a six-step successive-approximation search from 100000 on `cal_start`, sampling
`q_high` after a settling count of 8 clocks at each bit. trim[5:0] follows the gain pins at once,
without a clock edge, so the transmitter may stop the calibration clock. It reads 100000 while
rst_n is low and shows the trial code during a search. Only the five thermometer codes are
calibrated: a code that is not a thermometer code (t1 and t3 high, say) gets the code stored for
the step with as many pins high. Its benches are Icarus testbenches: `bench/trim_logic_tb.sv`
checks it around a model of the I/Q pair, with the clock stopped while the pins move (406
checks), and `bench/trim_reset_tb.sv` counts outputs left unknown after reset. `flow/run_flow.py` (`make
flow`) takes it through the stock OpenROAD flow on sky130_fd_sc_hd with the slow and fast
corners and prints its violations and slack.

The trim search bench (`measure/trim_search.py`) keeps one ngspice process on the whole IP for
each corner and sample. For each step it asks trim_sar for the next trial code by replaying the
decisions so far in Icarus (`bench/trim_replay.sv`), sets Q's trim pins, runs one AC point at
100 MHz, and decides q_high from the gains referred to the sources. That is 35 AC points a run.
`make trim-record CORNER=...` runs it over 30 samples at any corner.

## Channel model

`model/channel.va` is an OpenVAF Verilog-A model of one channel for small-signal (AC) work,
compiled by `make model` into `build/model/channel.osdi`. It reads the gain pins like the IP
and counts the pins that are high to pick the code. Its transfer from the source voltage behind
the 50 ohm resistors to the differential output at the mixer load is

    H(s) = gain_k (1 + s/wz_k)(1 + s/wz2_k) / ((1 + s/wp_k)(1 + s/(q_k w0_k) + s^2/w0_k^2))
           x follower_gain (1 + s/wfz) / (1 + s/(follower_q wf0) + s^2/wf0^2)

for code k. The first zero of the core is the degeneration zero (the source capacitance across
R_S/2, 415 to 445 MHz at the 0 dB code at tt), the pole of 390 to 740 MHz is the core output,
lowest at the two codes whose switched capacitors are in, and the pair and the second zero take
up what lies above 1 GHz. Each pole and zero is realised with an
internal node and `ddt`. The input draws no current and the output is ideal, since the mixer
load is already in the parameters.

| Port | Description |
|---|---|
| inp, inn | Differential input, driven through the source resistors |
| outp, outn | Differential output, at vocm common mode |
| t1..t4 | Gain pins, high above half of vdd |
| vdd, vss | Supply, for the pins' threshold |

| Parameter | Unit | Description |
|---|---|---|
| gain0..gain4 | V/V | Core gain of each code, referred to the source |
| zero0..zero4, second_zero0..second_zero4 | Hz | Core zeros, negative in the right half-plane |
| pole0..pole4 | Hz | Core pole |
| pair0..pair4, q0..q4 | Hz, 1 | Natural frequency and quality factor of the core's pole pair |
| follower_gain, follower_zero, follower_pair, follower_q | V/V, Hz, Hz, 1 | Follower into the mixer load |
| vocm | V | Output common mode (0.45) |

The model bench (`measure/model_bench.py`, a command bench) runs once for each corner and
sample. One ngspice process runs the block decks (`bench/model_blocks.spice`) and the whole IP
through the rig, walking the five codes with `alter` on the pin sources. The gain core block is
both channels of the array with their loads, bias, pin buffers and trim DACs at mid-scale, driven as in the rig and
loaded by the followers with the mixer load. Its gain is referred to the source voltage. The
follower block is each channel's follower alone, driven through 1 kohm from vcmref and loaded
by the mixer load, and its gain is taken from its own gate. Each block's AC response from
1 MHz to 1 GHz is fitted with the section above (`measure/model_fit.py`), and each channel
gets its own parameters, so the block runs' mismatch reaches the model. A second ngspice
process runs both channel models (`bench/model_channel.spice`). The whole IP's response is used
only for the comparison at 100 MHz. The bench prints:

| Figure | Meaning |
|---|---|
| gain_error_db | Worst magnitude of model gain less IP gain at 100 MHz, every code, both channels |
| irr_db | Least image rejection of the model from 1 to 200 MHz, every code |
| model_irr_100mhz_db, transistor_irr_100mhz_db | Least image rejection at 100 MHz of the model and of the whole IP |
| fit_error_db, fit_error_deg | Worst misfit of any block fit from 1 MHz to 1 GHz |
| cpu_s | CPU time of the run, ngspice included |

The block runs draw their own mismatch, apart from the whole IP's, so in the samples the
model's gain can differ from the IP's by a few tenths of a dB, common to I and Q. The
model_agreement row is judged without mismatch, and the samples serve the model's own image
rejection.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must
make its row fail. The figures are from the faults check of `.ci/run` on commit 4f2de90.

| Fault | Slip | Caught by |
|---|---|---|
| no_startup_injector | The bias's start-up injector commented out | startup (20 us at ss_cold, against at most 0.58 us) |
| cross_channel_load_unit | One R_L leg of I drawn to Q's centre tap (layout) | LVS of gain_array |
| load_bias_pins_swapped | Q's load gets vbo and vcmref swapped in the top level | model_agreement (18.3 to 22.5 dB over the corners, against 0.0011 to 0.0024 dB) |
| lsb_lost | trim_sar stores its code before the last decision | trim_logic (61 failed checks) |

## Getting started

On a fresh machine of the project's kind (ngspice, OpenVAF, Icarus Verilog, Yosys and OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` and `signoff` installed), each of these commands does its own set-up:

```
make sim      # the function bench at tt without mismatch: gain, image rejection, output common mode and its excursion at each pin edge, per code
make check    # the model and pytest, the drawn array, then signoff run on every configuration in signoff/
```

`make model` compiles the channel model, and `make model-irr` and `make model-gain` write its
long records. `make datasheet`, after a whole `signoff run signoff/iqvga.toml`, runs the datasheet
bench at every corner and redraws the datasheet's plots and tables. `make flow` runs trim_sar
through the OpenROAD flow alone, and `make trim-record CORNER=ss_hot` runs the trim search over
30 samples at one corner. `make error-split CORNER=ss_hot` splits the random I/Q amplitude and
phase error of the irr bench by block (`measure/error_split.py`, 30 samples, 35 to 75 CPU-minutes,
outside CI; `SIM_CORES` sets the cores) and writes its table to
`build/error_split/ss_hot/table.md`. `make crossed` runs the short benches once at six crossed
corners (`signoff/crossed/iqvga_crossed.toml`). `make sizing` rebuilds the gm/ID tables and
prints the resistor unit check, the follower's AC run, the trim DAC's Ron/R per bit
(`sizing/trim_switch.py`) and the gain plan (`sizing/size.py`): at every corner T at each code,
R_out, r_op against R_L/2, the capacitance on each pair source part by part, each code's rise from
10 to 200 MHz, the tail's r_o against R_S0/2, the core output pole, the CMFB crossover against
the common-mode pole and the straps' effective resistance, each from the plan's expression beside
one channel in ngspice with the extracted array's wiring, and the segments solved at 10 MHz. `make layout` draws the gain array into
`build/gds/gain_array.gds` and prints the I-Q difference of its source straps and the effective
series resistance that they add to each source, and `make plot` redraws `doc/gain_array.png`
from it.

## Sign-off

`signoff` is a tool this project needs. It judges what the project builds: it runs the benches
in `bench/` at every corner and holds each figure to the locked rows in
`signoff/iqvga.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One cell per file: gain_array, load_cmfb, follower, bias, pin_buffer, trim_dac, and the top level iqvga |
| `bench/` | ngspice decks, one per bench, with the shared rig (sources and mixer load) and static pins, the model bench's block and channel decks, and the Icarus benches of trim_sar |
| `model/` | The Verilog-A channel model |
| `rtl/` | trim_sar, the gain-trim search logic |
| `flow/` | The OpenROAD flow script of trim_sar, with its configuration and constraints |
| `measure/` | FFT harmonics, image rejection from I and Q waveforms, the start-up figure, the post scripts of the ac, hd3, function, startup and datasheet benches, the model bench with its fits and long records, the trim search bench, the random error split by block, and the flow's report reader |
| `sizing/` | gm/ID sweeps and tables, the resistor unit check, the follower AC run, the gain plan, and the trim switch sizing |
| `layout/` | The gdstk script of the gain array and the script of its plot |
| `signoff/` | The sign-off configurations (the whole IP, and the drawn array), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet with its plots and their script, the design review table, the design notes and the plot of the drawn array |
