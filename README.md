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
| Verilog-A model against the transistors | at most 0.25 dB | | | not built |
| Image rejection 1 to 200 MHz by the model (stretch) | at least 40 dBc | | | not built |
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

## Getting started

On a fresh machine of the project's kind (ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` installed), each of these commands does its own set-up:

```
make sim      # the function bench at tt without mismatch: gain, image rejection and output common mode per code
make check    # pytest, then signoff run on every configuration in signoff/
```

`make sizing` rebuilds the gm/ID tables and prints the sizing (`sizing/size.py`), the resistor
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
| `bench/` | ngspice decks, one per bench, with the shared rig (sources and mixer load) and static pins |
| `measure/` | FFT harmonics, image rejection from I and Q waveforms, the start-up figure, the post scripts of the hd3, function and startup benches, and the trim search bench |
| `sizing/` | gm/ID sweeps and tables, the resistor unit check, the follower AC run, the budget solver, and the trim switch sizing |
| `layout/` | The gdstk script of the gain array and the script of its plot |
| `signoff/` | The sign-off configurations (the whole IP, and the drawn array), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the design notes and the plot of the drawn array |
