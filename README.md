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

From `signoff run signoff/iqvga.toml` (signoff 1.6c) on this commit's schematic, at the five
corners of the locked limits, with 30 fixed-seed mismatch samples per corner for the irr row.
The gain array is not drawn yet, so no row is met with the gain core extracted. The table is
condensed from `build/signoff/iqvga/spec/table.md` of that run, made on 2026-12-19.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Image rejection at 100 MHz, every step and sample, before trim | at least 35 | 41.17 | dBc | ss_hot sample 15 | 41.17 | 99.80 | met on the schematic |
| -3 dB bandwidth at +12 dB, each channel | at least 300 | 401.8 | MHz | ss_hot | 401.8 | 643.8 | met on the schematic |
| Each 3 dB gain step, each channel | 2.5 to 3.5 | 2.750 | dB | ss_hot | 2.750 | 3.127 | met on the schematic |
| Absolute gain at 100 MHz, every step | reported | | dB | | -0.613 | 12.48 | measured on the schematic |
| HD3 at 0.5 Vppd out, 20 MHz, every step | at most -40 | -50.45 | dBc | ss_hot | -78.48 | -50.45 | met on the schematic |
| Gain change, load 200 to 400 fF per side | at most 0.2 | 0.0094 | dB | ss_hot | 0.0061 | 0.0094 | met on the schematic |
| Phase change, load 200 to 400 fF per side | at most 2 | 0.717 | deg | ss_hot | 0.482 | 0.717 | met on the schematic |
| Power of both channels and the bias, at tt | at most 18 | 14.72 | mW | tt | 14.72 | 14.72 | met on the schematic |
| Whole circuit from power-up, image rejection in transient, at tt | at least 35 | 233.0 | dBc | tt | 233.0 | 253.1 | met on the schematic |
| Whole circuit from power-up, image rejection in transient | at least 35 | 202.4 | dBc | ss_cold | 202.4 | 255.4 | met on the schematic |
| Output common mode at the mixer input | 0.3 to 0.7 | 0.391 | V | ss_cold | 0.391 | 0.485 | met on the schematic |
| Phase margin of each CMFB loop | at least 60 | 66.96 | deg | ss_cold | 66.96 | 71.99 | met on the schematic |
| Bias settling after 1 us and 1 ms supply ramps | at most 10 | 0.203 | us | ss_cold | 0 | 0.203 | met on the schematic |
| Verilog-A model against the transistors, gain at 100 MHz | at most 0.25 | | dB | | | | not measured (model not built) |
| Image rejection from 1 to 200 MHz by the model (stretch) | at least 40 | | dBc | | | | not measured (model not built) |

The two whole-circuit rows above come from the function bench's nominal run, where the I and Q
channels are the same netlist, so their image rejection is limited only by numerical noise (over
200 dBc). The project's row function_mismatch runs the same bench with five fixed-seed mismatch
samples at each corner, and the irr row carries 30. The open items are in `signoff/pending`,
which CI prints.

## Getting started

On a fresh machine of the project's kind (ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` installed), each of these commands does its own set-up:

```
make sim      # the function bench at tt without mismatch: gain, image rejection and output common mode per code
make check    # pytest, then signoff run on every configuration in signoff/
```

`make sizing` rebuilds the gm/ID tables and prints the sizing (`sizing/size.py`), the resistor
unit check and the follower's AC run. `make layout` draws the gain array into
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
| `netlist/` | One cell per file: gain_array, load_cmfb, follower, bias, pin_buffer, and the top level iqvga |
| `bench/` | ngspice decks, one per bench, with the shared rig (sources and mixer load) and static pins |
| `measure/` | FFT harmonics, image rejection from I and Q waveforms, the start-up figure, and the post scripts of the hd3, function and startup benches |
| `sizing/` | gm/ID sweeps and tables, the resistor unit check, the follower AC run, and the budget solver |
| `layout/` | The gdstk script of the gain array and the script of its plot |
| `signoff/` | The sign-off configurations (the whole IP, and the drawn array), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the design notes and the plot of the drawn array |
