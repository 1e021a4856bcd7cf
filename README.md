# IQVGA

IQVGA is a matched pair of baseband variable-gain drivers, I and Q, that sits between the
transmit DACs and the up-conversion mixer of a millimetre-wave backhaul transmitter in SKY130.
Its main figure is image rejection: at least 35 dBc at every gain step, over corners and
mismatch, without trim. Gain runs from 0 to +12 dB in 3 dB steps, set by four static
thermometer pins.

Each channel is an nfet_01v8_lvt differential pair with split tails and a res_high_po
degeneration array across its sources. The array has five segments (S0 always on, S1 to S4
switched by the pins), each a set of parallel strings of two equal halves with an NMOS switch at
the string's midpoint, which is a virtual ground. Every switch is sized so that Ron/R is the same
in every string, so the steps hold whatever Ron does. Every gain-setting resistor is built from
one 2 kohm res_high_po unit. The load is a pfet_01v8_lvt pair with R_L across it, whose centre tap feeds a
five-transistor CMFB amplifier. Body-tied lvt source followers in their own p-wells drive the
mixer. One constant-gm bias on the pair's own device type serves both channels, and the output
common-mode reference is vdd/4 plus the VGS of a replica follower.

```
 t1..t4 --> pin_buffer --> g1..g4 (both channels)
                              |
 inp_i/inn_i --> +------- gain_array -------+ dp_i/dn_i, cm_i --> load_cmfb (I) --> follower (I) --> outp_i/outn_i
 inp_q/inn_q --> | I core | Q core, one array| dp_q/dn_q, cm_q --> load_cmfb (Q) --> follower (Q) --> outp_q/outn_q
                 +---------------------------+
 bias --> vbn (tails), vbf (follower sinks), vbo (CMFB amplifiers), vcmref (output common mode)
```

## Results

Each row below was run twice on 2026-12-20 with signoff 1.6c, at the five corners of the locked
limits: once with every cell as its schematic, and once with the gain array drawn
(`layout/gain_array.py`) and extracted by Magic (capacitance only), the other cells as
schematics. The extracted column is `signoff run signoff/iqvga.toml` on commit 75452d9, condensed
from its `build/signoff/iqvga/spec/table.md`. The schematic column is the same run on the same
netlists with the array's layout key taken out of a scratch copy of the configuration. The
circuit is now sized for the extracted array, so a few schematic figures sit outside their
limits, and only the extracted column is judged. The mismatch samples of the two columns are
not the same draws, because the extracted netlist holds its devices in another order.

| Row | Limit | Schematic, worst | Extracted array, worst | Status |
|---|---|---|---|---|
| Image rejection at 100 MHz, every step, 30 samples | at least 35 dBc | 34.35 (ss_hot, sample 5) | 35.97 (ss_hot, sample 24) | met, 1.0 dB margin |
| Image rejection with no mismatch (irr_systematic, project row) | at least 49 dBc | 144.2 (ss_cold) | 57.48 (ss_cold) | met |
| -3 dB bandwidth at +12 dB | at least 300 MHz | 604.9 (ss_cold) | 474.0 (ss_cold) | met |
| Each 3 dB step at 100 MHz | 2.5 to 3.5 dB | 2.854 to 3.568 | 2.519 (ss_hot) to 3.221 (ff_cold) | met |
| Absolute gain at 100 MHz, reported | none | -1.41 to 12.14 dB | -0.36 to 12.08 dB | reported |
| HD3 at 0.5 Vppd, 20 MHz | at most -40 dBc | -45.67 (ss_hot) | -45.74 (ss_hot) | met |
| Gain change, load 200 to 400 fF | at most 0.2 dB | 0.0085 (ss_cold) | 0.0081 (ss_cold) | met |
| Phase change, load 200 to 400 fF | at most 2 deg | 0.704 (ss_hot) | 0.709 (ss_hot) | met |
| Power at tt | at most 18 mW | 14.75 | 14.75 | met |
| Whole circuit, image rejection, tt (function_typical) | at least 35 dBc | 212 (no mismatch) | 71.49 | met |
| Whole circuit, image rejection (function) | at least 35 dBc | 167.5 (ss_hot) | 70.75 (ss_cold) | met |
| Whole circuit, 5 samples a corner (function_mismatch, project row) | at least 35 dBc | 33.96 (ss_hot, sample 5) | 41.44 (ss_hot, sample 5) | met |
| Whole circuit, steps at 20 MHz (function_step, project row) | 2.5 to 3.5 dB | 3.703 (ff_cold) | 3.687 (ff_cold) | missed, pending |
| Output common mode | 0.3 to 0.7 V | 0.413 to 0.494 | 0.413 to 0.493 | met |
| CMFB phase margin | at least 60 deg | 79.77 (ff_cold) | 76.45 (ff_cold) | met |
| Bias settling after 1 us and 1 ms ramps | at most 10 us | 0.198 (ss_cold) | 0.193 (ss_cold) | met |
| Verilog-A model against the transistors, gain at 100 MHz | at most 0.25 dB | | 0.0065 (ss_hot) | met, see below |
| Image rejection 1 to 200 MHz by the model (stretch), 30 samples | at least 40 dBc | | 43.41 (tt, sample 29) | met at tt, see below |
| Trim logic, reset, flow violations and slack | see the limits | | | not built |

`signoff run signoff/gain_array.toml` judges the drawn array alone: zero DRC errors in Magic and
in the kit's KLayout deck, an LVS match (414 devices, 17 ports), and the locked array_irr row,
42.22 dBc at worst over 30 samples at tt. signoff runs a sampled row that names no corners at
the typical corner alone, and the irr row above runs the same deck with the same extracted
array at every corner. Its last line was SIGNOFF PASS on commit 75452d9. The planted layout fault
(an R_L string of I tied to Q's centre tap) fails its LVS.

The drawn array is 191.1 by 346.4 um (0.066 mm2, Magic's area 66,178 um2), with 2,559 fF of
wiring capacitance in all. Each core output (dp, dn) carries 86 to 88 fF, each pair source
(sp, sn) 330 to 342 fF and each centre tap 60 fF. The I/Q difference of each of these is under 1 fF
at the outputs and 4.4 fF at the sources. The layout script prints the I-Q difference of the
source straps' drawn resistance, 0.0000 ohm, since Q's wiring is the mirror image of I's. The
plot of the array is `doc/gain_array.png`.

The whole-circuit rows with no mismatch come from the function bench's nominal run. The open
items are in `signoff/pending`, which CI prints, and the design notes (`doc/design_notes.rst`)
give the record of each failure met, with the first step at 20 MHz among them.

The two model rows were not part of that run. They come from `signoff sim` of the model bench
on commit 6c92306, with the array extracted: model_agreement at all five corners without
mismatch (0.0042 at ff_cold to 0.0065 dB at ss_hot), and irr_wideband over the 30 samples at
tt alone. The other four corners' samples of irr_wideband have not been run yet.

## Channel model

`model/channel.va` is an OpenVAF Verilog-A model of one channel for small-signal (AC) work,
compiled by `make model` into `build/model/channel.osdi`. It reads the gain pins like the IP
and counts the pins that are high to pick the code. Its transfer from the source voltage behind
the 50 ohm resistors to the differential output at the mixer load is

    H(s) = gain_k (1 + s/wz_k)(1 + s/wz2_k) / ((1 + s/wp_k)(1 + s/(q_k w0_k) + s^2/w0_k^2))
           x follower_gain (1 + s/wfz) / (1 + s/(follower_q wf0) + s^2/wf0^2)

for code k. The first zero of the core is the degeneration zero (the source capacitance across
R_S/2, at about 170 MHz at the 0 dB code), the pole near 550 MHz is the core output, and the
pair and the second zero take up what lies above 1 GHz. Each pole and zero is realised with an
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
both channels of the array with their loads, bias and pin buffers, driven as in the rig and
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

A run took 12 to 17 CPU seconds without mismatch, and 14 to 28 in the tt samples, two at a time on a
shared machine. Without mismatch, the model's image rejection at 100 MHz reads
about 3 dB higher than the whole IP's (60.0 against 57.5 dBc at ss_cold). The IP's systematic
I/Q error comes partly from coupling between the channels, which a model of one channel cannot
carry. In the samples, the block runs draw their own mismatch, apart from the whole IP's, so
the model's gain differs from the IP's by up to 0.27 dB at tt. In the worst sample (24) the core
block's gain sat 0.15 to 0.21 dB above the IP's core at every code, while the followers agreed
within 0.02 dB, and the two bias cells' vcmref differed by 41 mV (vbn by 5 mV). A shift common to
every code is what a moved load operating point would give, and it is common to I and Q, which
share each bias, so the model's I/Q ratio keeps its meaning. model_agreement is judged without
mismatch.

Two make targets, not run in CI, give longer records from the model at one corner
(`CORNER=tt` by default):

```
make model-irr    # bench with its 30 samples, then image rejection from 1 to 200 MHz at 100 points a decade: build/model/irr_CORNER.csv
make model-gain   # bench without mismatch, then gain and phase from 1 MHz to 1 GHz at 100 points a decade: build/model/gain_CORNER.csv
```

At tt on commit 6c92306, `make model-irr` printed a least image rejection of 43.41 dBc (code 0,
sample 29), and for every code the least value fell at 200 MHz:

| Code | Least dBc | Sample |
|---|---|---|
| 0 | 43.41 | 29 |
| 1 | 45.06 | 25 |
| 2 | 44.88 | 25 |
| 3 | 44.54 | 29 |
| 4 | 45.52 | 29 |

`make model-gain` printed the model's gain of channel I without mismatch at tt (dB):

| Code | 1 MHz | 10 MHz | 100 MHz | 200 MHz | 500 MHz | 1 GHz | -3 dB (MHz) |
|---|---|---|---|---|---|---|---|
| 0 | -1.138 | -1.125 | -0.025 | 1.947 | 5.160 | 4.842 | above 1000 |
| 1 | 2.552 | 2.555 | 2.884 | 3.625 | 5.214 | 4.550 | above 1000 |
| 2 | 5.594 | 5.595 | 5.643 | 5.750 | 5.792 | 4.401 | above 1000 |
| 3 | 8.639 | 8.638 | 8.552 | 8.305 | 6.984 | 4.400 | 758 |
| 4 | 11.608 | 11.607 | 11.467 | 11.068 | 8.952 | 5.015 | 542 |

## Getting started

On a fresh machine of the project's kind (ngspice, OpenVAF, the SKY130 kit under `$PDK_ROOT` and
`signoff` installed), each of these commands does its own set-up:

```
make sim      # the function bench at tt without mismatch: gain, image rejection and output common mode per code
make check    # pytest, then signoff run on every configuration in signoff/
```

`make model` compiles the channel model, and `make model-irr` and `make model-gain` write its
long records (see above). `make sizing` rebuilds the gm/ID tables and prints the sizing (`sizing/size.py`), the resistor
unit check, the follower's AC run and the trim DAC's Ron/R per bit (`sizing/trim_switch.py`). `make layout` draws the gain array into
`build/gds/gain_array.gds` and prints the I-Q difference of its source straps, and `make plot`
redraws `doc/gain_array.png` from it.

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
| `measure/` | FFT harmonics, image rejection from I and Q waveforms, the start-up figure, the post scripts of the hd3, function, startup and datasheet benches, the model bench with its fits and long records, the trim search bench, and the flow's report reader |
| `sizing/` | gm/ID sweeps and tables, the resistor unit check, the follower AC run, the budget solver, and the trim switch sizing |
| `layout/` | The gdstk script of the gain array and the script of its plot |
| `signoff/` | The sign-off configurations (the whole IP, and the drawn array), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the design notes and the plot of the drawn array |
