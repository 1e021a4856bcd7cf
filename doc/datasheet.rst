IQVGA datasheet
===============

IQVGA is a matched pair of baseband variable-gain drivers, I and Q, for the direct-conversion
transmitter of a millimetre-wave backhaul chip in SKY130. It takes the transmit DACs' differential
baseband at 1.05 V common mode and drives the up-conversion mixer from source followers. The gain
runs from 0 to +12 dB in four 3 dB steps, set by static thermometer pins, and both channels move
together. Its main figure is image rejection: at least 35 dBc at 100 MHz without trim, over every
gain step, corner and mismatch sample, and the design holds 50 dBc there. The gain rests on
resistor ratios over the whole band: every 3 dB step stays within 2.77 to 3.20 dB from 1 to
200 MHz at every corner. A six-bit shunt DAC at each channel's input, with its search logic, trims
Q's gain against I's for each step, and takes the worst of 30 parts at tt from 53 to 60 dBc.

Each channel is an nfet_01v8_lvt pair with split tails and a res_high_po degeneration array across
its sources, switched at the strings' midpoints (virtual grounds) by the gain pins. Every
gain-setting resistor is built from one 0.51 kohm unit, and the degeneration's loop gain runs from
about 7 at 0 dB to 1 at +12 dB. A pfet_01v8_lvt load at L = 0.75 um with R_L across it and a
five-transistor CMFB amplifier set the core output, where two MIM capacitors, switched in at the
0 dB and +3 dB codes, make the low codes fall toward 200 MHz like the high ones. Body-tied lvt
followers in their own p-wells drive the mixer. One constant-gm bias on the pair's own device type
serves both channels, so gm times the degeneration resistance, and with it every step, holds over
process and temperature. The gain array of both channels is drawn as one common-centroid array
(``layout/gain_array.py``, ``doc/gain_array.png``). Every other cell is a hand-written schematic.

Unless stated otherwise, figures are from ``signoff run signoff/iqvga.toml`` in ``.ci/run`` on a
clean clone of commit 4f2de90 (2026-12-20), with the gain array drawn and extracted (capacitance
only) and every other cell as its schematic. The schematic column is the same configuration with
the array's layout key removed (``signoff run --only spec`` on a scratch copy of the same
circuit). Both runs hold Q's trim at mid-scale, as after reset. Figures marked *model* come from
the Verilog-A channel model, whose parameters come from block runs of the same corner.

Operating conditions
--------------------

=====================================  ==========================================================
Supply (vdd)                            1.62 to 1.98 V, 1.8 V typical
Temperature                             -40 to 95 C
Process corners signed off              tt (1.8 V, 27 C), ss and ff at both temperature ends,
                                        slow with high and fast with low resistors and capacitors
Input common mode                       1.05 V
Source                                  100 ohm differential (50 ohm each side)
Load, each channel                      300 fF each side to ground and 2 kohm across
Output swing                            0.5 Vppd (the HD3 row's level)
Gain pins t1 to t4, trim pins           1.8 V CMOS, static during use
=====================================  ==========================================================

Ports
-----

=========================  =========  ==================================================================
Port                       Direction  Description
=========================  =========  ==================================================================
vdd, vss                   supply     Supply and ground
inp_i, inn_i               input      I baseband, 1.05 V common mode, 100 ohm differential source
inp_q, inn_q               input      Q baseband, as I
outp_i, outn_i             output     I to the mixer, common mode 0.41 to 0.49 V over the corners
outp_q, outn_q             output     Q to the mixer, as I
t1, t2, t3, t4             input      Thermometer gain pins: all low 0 dB, each further pin high +3 dB
trim0 to trim5             input      Q's trim code from trim_sar (trim5 is the MSB), 100000 in reset
=========================  =========  ==================================================================

A code that is not a thermometer code (t1 and t3 high, say) switches in the segments that its pins
name, so both channels still move together, but only the five thermometer codes are calibrated.
trim_sar picks the stored code by the number of pins high, so t1 and t3 high get the code that
was found for t1 and t2 (S0, S1 and S2 on, where this code has S3 in place of S2). No pin powers
the IP down. A gain change ramps the switch gates over 36 to 70 ns (10 to 90 %), so the output
common mode moves by at most 11 mV within 100 ns of a rising pin edge (a step up). A falling pin
edge (a step down) moves it by several times more, because the switched-pole capacitors' plates
float while their pin is high, and fails the 20 mV of the gain_change_cm row. The function bench
makes rising edges only, and the falling edges stand in ``signoff/pending``. It takes each
code's gain from 0.2 us after its edge. The trim pins move only Q's shunt. I's DAC is held at
mid-scale inside the IP, so that both inputs carry the same load.

trim_sar, the search logic, is delivered as RTL, which the kit's stock flow places and routes on
sky130_fd_sc_hd (``make flow``). In the sign-off run it came to 303 cells and 3194 um2 of design
area. It sits in the transmitter's digital domain:

=========================  =========  ==================================================================
Port                       Direction  Description
=========================  =========  ==================================================================
clk, rst_n                 input      50 MHz calibration clock, asynchronous active-low reset
cal_start                  input      Starts a search for the step selected by t1 to t4, one clock high
q_high                     input      Loopback decision: 1 while Q's output amplitude exceeds I's
t1, t2, t3, t4             input      Gain pins, which also select the stored code (number of pins high)
cal_done                   output     High once a search has ended, until the next start
trim[5:0]                  output     Q's code of the selected step at once, without a clock edge; the
                                      trial code during a search; 100000 while rst_n is low
=========================  =========  ==================================================================

A search takes six decisions, each SETTLE clocks (8, 160 ns at 50 MHz) after its trial code
appears, so one gain step calibrates in 48 clocks (0.96 us). A start during a search restarts it,
and the step's stored code changes only when a search completes.

Characteristics
---------------

Each row holds at every corner unless its corners are named. Min and max are over the five
corners (and the samples, where a row has them), typ is tt without mismatch. Worst is the limiting
value and where it fell.

.. list-table::
   :header-rows: 1
   :widths: 30 11 9 9 9 16 16

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Worst, extracted array
     - Worst, schematic
   * - Image rejection at 100 MHz, before trim, 30 samples (irr)
     - >= 35 dBc
     - 50.04
     - 63.02
     - 90.21
     - 50.04 (ss_hot, sample 2)
     - 51.89 (ss_hot, sample 20)
   * - The same, held 3 dB above the row (irr_margin, project row)
     - >= 38 dBc
     - 50.04
     - 63.02
     - 90.21
     - 50.04 (ss_hot, sample 2)
     - 51.89 (ss_hot, sample 20)
   * - Image rejection without mismatch (irr_systematic, project row)
     - >= 49 dBc
     - 61.78
     - 63.02
     - 69.00
     - 61.78 (ss_hot)
     - 72.61 (ff_hot)
   * - Image rejection of the drawn array alone, tt, 30 samples (array_irr)
     - >= 35 dBc
     - 53.29
     - 
     - 76.37
     - 53.29 (tt, sample 18)
     - not run
   * - -3 dB bandwidth at +12 dB
     - >= 300 MHz
     - 533.2
     - 631.0
     - 770.6
     - 533.2 (ss_hot)
     - 679.6 (ss_hot)
   * - Each 3 dB step at 100 MHz
     - 2.5 to 3.5 dB
     - 2.883
     - 2.922 to 3.132
     - 3.189
     - 3.189 (ff_hot, +9 to +12 dB)
     - 3.191 (ff_hot)
   * - Each 3 dB step from 1 to 200 MHz (step_band, project row)
     - 2.5 to 3.5 dB
     - 2.772
     - 2.879 to 3.145
     - 3.199
     - 2.772 (ss_cold, +6 to +9 dB)
     - 3.418 (ss_cold)
   * - Gain of each code from 1 to 200 MHz, greatest less least (flatness, project row)
     - <= 1.0 dB
     - 0.107
     - 0.157 to 0.379
     - 0.517
     - 0.517 (ss_hot, +12 dB)
     - 0.781 (ss_cold)
   * - Gain at 100 MHz, reported
     - none
     - -0.920
     - -0.287 to 11.72
     - 12.08
     - -0.920 to 12.08
     - -1.094 to 12.09
   * - HD3 at 0.5 Vppd, 20 MHz
     - <= -40 dBc
     - -64.51
     - -59.13 to -52.34
     - -46.39
     - -46.39 (ss_cold, +12 dB)
     - -46.48 (ss_cold)
   * - Gain change, load 200 to 400 fF a side
     - <= 0.2 dB
     - 0.0023
     - 0.0030
     - 0.0032
     - 0.0032 (ss_cold)
     - 0.0034 (ss_cold)
   * - Phase change, load 200 to 400 fF a side
     - <= 2 deg
     - 0.475
     - 0.583
     - 0.702
     - 0.702 (ss_hot)
     - 0.700 (ss_hot)
   * - Power, tt
     - <= 18 mW
     - 
     - 14.15
     - 
     - 14.15
     - 14.15
   * - Whole circuit from power-up, image rejection, tt (function_typical)
     - >= 35 dBc
     - 
     - 76.97
     - 
     - 76.97
     - 94.07
   * - Whole circuit from power-up, image rejection (function)
     - >= 35 dBc
     - 73.17
     - 76.97
     - 83.08
     - 73.17 (ss_hot)
     - 94.07 (tt)
   * - Whole circuit, 5 samples a corner (function_mismatch, project row)
     - >= 35 dBc
     - 49.06
     - 
     - 85.81
     - 49.06 (ss_hot, sample 2)
     - 54.71 (ss_cold, sample 4)
   * - Whole circuit, each step at 20 MHz (function_step, project row)
     - 2.5 to 3.5 dB
     - 2.887
     - 2.930 to 3.108
     - 3.172
     - 3.172 (ff_hot, +9 to +12 dB)
     - 3.169 (ff_hot)
   * - Output common-mode excursion within 100 ns of a rising pin edge (gain_change_cm, project row)
     - <= 20 mV
     - 6.64
     - 8.68
     - 10.99
     - 10.99 (ss_hot)
     - 11.30 (ss_hot)
   * - Output common mode
     - 0.3 to 0.7 V
     - 0.412
     - 0.459
     - 0.505
     - 0.412 (ss_hot)
     - 0.412 (ss_hot)
   * - Output common mode after the 1 us and 1 ms ramps (startup_cm, project row)
     - 0.3 to 0.7 V
     - 0.412
     - 0.459
     - 0.505
     - 0.412 (ss_hot)
     - 0.412 (ss_hot)
   * - CMFB phase margin
     - >= 60 deg
     - 72.51
     - 77.94
     - 84.59
     - 72.51 (ff_cold)
     - 75.22 (ff_cold)
   * - Bias settling after 1 us and 1 ms ramps
     - <= 10 us
     - 0
     - 0 to 0.292
     - 0.578
     - 0.578 (ss_hot)
     - 0.578 (ss_hot)
   * - Image rejection after trim, tt, 30 samples (trim_irr, project row)
     - >= 50 dBc
     - 59.55
     - 
     - 65.22
     - 59.55 (tt, sample 1)
     - 58.17 (tt, sample 25)
   * - Image rejection after trim, other corners, 5 samples each (trim_irr_corners, project row)
     - >= 50 dBc
     - 58.16
     - 
     - 64.34
     - 58.16 (ss_hot, sample 1)
     - 59.11 (ff_hot, sample 3)
   * - *Model* against the transistors, gain at 100 MHz (model_agreement)
     - <= 0.25 dB
     - 0.0011
     - 0.0020
     - 0.0024
     - 0.0024 (ss_cold)
     - 0.0011 (ss_hot)
   * - *Model* image rejection 1 to 200 MHz, tt, 30 samples (irr_wideband, stretch)
     - >= 40 dBc
     - 47.37
     - 57.55
     - 60.44
     - 47.37 (tt, sample 30, +6 dB, 200 MHz)
     - 51.52 (tt, sample 15)
   * - trim_sar self-checking bench, failed checks (trim_logic)
     - 0
     - 
     - 0
     - 
     - 0 of 406 checks
     - same RTL
   * - trim_sar outputs unknown after reset (trim_reset)
     - 0
     - 
     - 0
     - 
     - 0
     - same RTL
   * - trim_sar after the stock flow: violations, setup and hold slack at slow and fast, 5 % derate
     - 0, >= 0 ns, >= 0 ns
     - 
     - 
     - 
     - 0, 6.014 ns, 0.212 ns
     - same RTL

The last lines of the run were SIGNOFF PASS for both configurations, with every planted fault
caught. The array_irr row is from ``signoff run signoff/gain_array.toml`` in the same CI run. That
row names no corners, so signoff runs its samples at tt alone. The schematic holds no wiring of the
array, so its bandwidth reads high, its systematic image rejection is far better than the drawn
array's, and the switched poles, sized for the drawn array's source wiring, pull its two lowest
codes down further, which widens its flatness and its first steps over the band. Only the
extracted column is signed off. The two columns' mismatch samples are different draws, because
the extracted netlist holds its devices in another order.

HD3 counts only the transistors, because the kit's res_high_po model has its voltage-coefficient
terms commented out. A bound for the resistors: at 0.5 Vppd out a unit of the degeneration or of
R_L carries at most about 35 mV peak (at the 0 dB code, eight units a string side in R_L's path
and four in S0's), and a unit with a quadratic coefficient a2 adds an HD3 of a2 V^2 / 4 in the
current it sets. Even a2 = 1 %/V^2, well above what p+ poly resistors show, gives 3e-6 (-110 dBc)
per unit, far under the transistors' -46 dBc.

Gain over the band
------------------

The degeneration's segments are solved at 10 MHz by ``sizing/size.py``, and every code's gain
is held flat to 200 MHz. The sources of the low codes carry about 0.8 to 0.95 pF each, which lifts
their gain toward 200 MHz, so two MIM capacitors at each core output, switched in at the 0 dB
(10 by 10 um and 7 by 7 um) and at the +3 dB code (7 by 7 um), place a pole on that zero. Every
code then falls a little toward 200 MHz, the low codes as much as the high ones. Worst of I and Q
from 1 to 200 MHz (ac bench, post script ``measure/post_ac.py``):

=========  ================================  ===============================================
Corner     Flatness, codes 0 to 4 (dB)       Steps over the band, first to last (dB)
=========  ================================  ===============================================
tt         0.18  0.16  0.22  0.33  0.38      2.98-2.99  2.88-2.94  2.88-3.00  3.10-3.15
ss_cold    0.27  0.22  0.27  0.42  0.48      2.97-3.02  2.84-2.90  2.77-2.92  2.96-3.03
ss_hot     0.17  0.17  0.27  0.45  0.52      2.96-2.97  2.82-2.93  2.81-2.99  3.07-3.14
ff_cold    0.13  0.12  0.16  0.23  0.27      2.99-2.99  2.91-2.95  2.93-3.01  3.12-3.15
ff_hot     0.12  0.12  0.16  0.24  0.28      2.93-2.94  2.88-2.93  2.94-3.02  3.16-3.20
=========  ================================  ===============================================

The top codes fall by up to 0.5 dB at ss_hot with the core output's pole (604 MHz at +12 dB by
``sizing/size.py``), which sets the flatness. The first circuit's 0 dB code rose by 2.0 to 4.1 dB
over the same band.

Gain trim
---------

Q's trim DAC is six binary-weighted res_high_po strings across Q's inputs, each split at a
pfet_01v8_lvt switch in its own n-well tied to the midpoint, so each switch sees 1.05 V of VSG with
no body effect at every corner. I carries the same cell held at 100000. The shunt attenuates the
channel by 1/(1 + 100 ohm x G), so the span about mid-scale is one-sided. Code 000000 gives
back the whole mid-scale loss, while code 111111 adds only the full-scale loss less the
mid-scale loss, about a tenth less, since each added unit of conductance takes off less gain
than the one before.

==========================================  =============================================================
LSB (tt; ss_hot to ff_cold)                  13.97 uS, 0.14 % (11.94 to 16.66 uS)
Q's gain at 000000 and 111111, from 100000   +4.5 % and -4.0 % at tt, +3.8 % and -3.4 % at ss_hot
Least step between codes                     0.93 LSB (ss_cold)
Ron/R of the switches                        4.4 to 4.9 % at tt, at most 5.3 % at any corner
Gain loss at mid-scale, both channels        0.380 dB at tt (0.326 at ss_hot to 0.452 dB at ff_cold)
Gain loss at full scale                      0.733 dB at tt, 0.630 dB at ss_hot
Codes found over all samples and steps       26 to 37
==========================================  =============================================================

The figures of the first six lines are from ``python3 sizing/trim_switch.py`` on commit 9f271c3
(the DAC has not changed since, and the script prints the same on commit 0d51bd4). The gains at
the two end codes follow from its mid-scale and full-scale losses. The codes come from the trim
search bench of the sign-off run. The code also moves Q's phase a little, since an off switch's
gate and well hang on its string's midpoint. On the first, narrower DAC a scratch AC sweep of
all 64 codes at tt moved it by -0.20 to +0.25 deg. The sweep was not repeated on the present
DAC, whose switches are 1.4 times wider.

The trim search bench runs the project's trim_sar in Icarus for every decision and the whole IP in
ngspice for every trial point (35 AC points a run). The spread over the samples falls as follows.

=========  =======  ============================  ============================
Corner     Samples  Worst before / median, dBc    Worst after / median, dBc
=========  =======  ============================  ============================
tt         30       53.28 / 58.79                 59.55 / 61.85
ss_cold    5        53.96 / 56.50                 59.38 / 61.83
ss_hot     5        50.04 / 56.61                 58.16 / 60.45
ff_cold    5        54.55 / 62.59                 59.01 / 61.72
ff_hot     5        55.29 / 60.23                 59.06 / 61.61
ss_hot     30       50.04 / 56.79                 56.48 / 60.80
=========  =======  ============================  ============================

The last line is the longer record ``make trim-record CORNER=ss_hot`` (``signoff sim
signoff/iqvga.toml trim --corner ss_hot --samples 30`` on the circuit of commit 4440ac8, the same
as the sign-off run's), outside CI. Every one of its 30 parts ends at 50 dBc or more after trim,
the worst at 56.48 dBc (sample 6). On the first circuit two of 30 ended at 48.85 and 49.38 dBc,
held there by 0.41 and 0.36 deg of phase error. After trim the phase error that is left sets the
figure. The search keeps a bit only while Q is the larger channel, so it ends up to one LSB high
on Q, and a part that needed no trim can come out a few dB lower. The codes of one part differ by
up to 2 between steps, as the design review foresaw (T2). Only the thermometer codes are
calibrated (see Ports).

Channel model
-------------

``model/channel.va`` models one channel from the source voltage to the mixer load as a gain per
code with a core section (a pole, a pole pair and two zeros) and a follower section (a pole pair
and a zero). The model bench fits each section to block runs at the corner and sample being
signed off, the gain core with its load and each follower alone, and then compares the model with
the whole IP at 100 MHz. Without mismatch the model's gain at 100 MHz is within 0.0024 dB of the
transistors at every code and corner. In the fits at tt the core's pole of the 0 dB code falls
at 390 to 415 MHz, with the switched capacitors in, and the degeneration's zero at 415 to 445 MHz
beside it.

The model's gain of I at tt without mismatch (``python3 -m measure.model_records gain`` on the run
folder, through ``make datasheet`` on the sign-off run of commit 4f2de90):

======  ======  ======  =======  =======  =======  ======  ============
Code    1 MHz   10 MHz  100 MHz  200 MHz  500 MHz  1 GHz   -3 dB (MHz)
======  ======  ======  =======  =======  =======  ======  ============
0 dB    -0.238  -0.239  -0.284   -0.404   -0.956   -2.223  above 1000
+3 dB   2.739   2.738   2.697    2.581    1.935    0.308   above 1000
+6 dB   5.675   5.674   5.619    5.460    4.529    2.249   913
+9 dB   8.671   8.670   8.588    8.345    6.908    3.627   695
+12 dB  11.816  11.815  11.720   11.440   9.776    5.910   632
======  ======  ======  =======  =======  =======  ======  ============

Over the 30 tt samples the model's least image rejection from 1 to 200 MHz is 47.37 dBc (sample
30, +6 dB code), and every code's least value falls at 200 MHz (``python3 -m measure.model_records
irr``, same folders). The irr_wideband row is a stretch row and names no corners, so signoff runs
it at tt alone.

Error budget against the runs
-----------------------------

**Image rejection.** The plan designs for sqrt(eps^2 + phi^2) = 0.020 at the worst of 30 samples
(40 dBc), with 0.31 % of random gain error per channel (0.44 % for the I/Q difference), 0.04 deg
of random phase per channel, and a systematic part of 0.6 % and 0.2 deg from the drawn array.
The irr runs print Q's amplitude and phase error against I for every code and sample, and
``python3 doc/plot_datasheet.py --tables`` splits them as follows (systematic is the nominal run,
random the spread of the 30 samples, pooled over the codes).

=========  ===============  ================  ============  =============  ==================
Corner     Systematic eps   Systematic phi    Random eps    Random phi     Worst combined
=========  ===============  ================  ============  =============  ==================
plan       0.6 %            0.2 deg           0.44 %        0.06 deg       0.020 (40 dBc)
tt         0.07 %           0.08 deg          0.17 %        0.02 deg       0.0043 (53.3 dBc)
ss_cold    0.08 %           0.09 deg          0.19 %        0.03 deg       0.0047 (52.6 dBc)
ss_hot     0.08 %           0.09 deg          0.25 %        0.05 deg       0.0063 (50.0 dBc)
ff_cold    0.06 %           0.07 deg          0.18 %        0.02 deg       0.0047 (52.6 dBc)
ff_hot     0.06 %           0.07 deg          0.17 %        0.02 deg       0.0043 (53.3 dBc)
=========  ===============  ================  ============  =============  ==================

Every part is now inside the plan's budget. On the first circuit the random amplitude error was
1.03 % and the random phase 0.19 deg at ss_hot, two to three times the plan, and the worst part
stood at 36.0 dBc.

**Random error by block.** ``make error-split CORNER=ss_hot`` (``measure/error_split.py``) runs
the irr bench over the same 30 samples in a scratch copy of the project, with the kit's mismatch
left on in one block at a time. Every other kit device is called through a wrapper that sets
mismatch_factor to zero, so it keeps its place in the seeded sequence of draws, and each run
checks that every one of the IP's mismatch parameters equals either its nominal value or its
value with every block on. Each block's error is therefore the one it causes alone. Sigma over the
30 samples, over the five codes:

==============================  ===============================  ===============================
Mismatch on in                  First circuit (d325767)          Second gain plan (4f2de90)
                                amplitude dB / phase deg         amplitude dB / phase deg
==============================  ===============================  ===============================
every block                     0.084-0.094 / 0.164-0.207        0.020-0.023 / 0.037-0.066
load and CMFB                   0.084-0.092 / 0.165-0.191        0.016-0.019 / 0.032-0.055
R_L                             0.006 / 0.009-0.010              0.012-0.013 / 0.015-0.026
degeneration                    0.004-0.008 / 0.003-0.044        0.007-0.011 / 0.002-0.026
tails                           0.003-0.005 / 0.010-0.014        0.001-0.004 / 0.004-0.006
trim DAC                        0.002 / 0.0004                   0.003 / 0.0003-0.0005
pair, followers, bias           under 0.002 / under 0.004        under 0.001 / under 0.003
sum of variances / every block  0.96-1.00 / 0.90-1.01            1.09-1.22 / 0.92-1.02
==============================  ===============================  ===============================

The largest part was never the load itself but the CMFB amplifier in the same cell: split further
(``--load-detail``) it gave all of the cell's spread on the first circuit, and the load
transistors' own mismatch 0.002 dB. Its offset moves the core output's common mode, and the gain
and the core pole follow the common mode. The second plan's longer load cut that slope, and the
amplifier is now sized for area (inputs 2/5 um, mirror 12/2 um), which halved its error again. On
the second plan's circuit it still gives 64 % of the amplitude and 73 % of the phase variance,
R_L 32 % and 16 %, and the degeneration 16 % and 6 %. With 30 samples each sigma is uncertain by
about 13 %.

**Gain plan.** The plan's terms against ``python3 sizing/size.py`` (commit 4f2de90, with the
drawn array's wiring), over the five corners:

==============================================  =======================  ================================
Term                                            Plan                     Design
==============================================  =======================  ================================
T (n gm R_S/2) at 0 dB and at +12 dB, 10 MHz    about 7 and 1            6.72 to 7.85, 0.91 to 1.09
R_out = R_L/2 || r_op                           0.55 to 0.65 kohm        0.52 to 0.69 kohm
r_op against R_L/2                              at least 4               6.73 (ss_hot) to 9.93
C_s at each pair source, 0 dB code              at most 0.6 pF           0.80 to 0.95 pF
Rise of any code from 10 to 200 MHz             at most 0.2 dB           none rises (-0.13 to -0.48 dB)
Tail r_o against R_S0/2                         at least 10              11.6 (ff_hot) to 20.0
Core output pole, +12 dB                        at least 600 MHz         604 (ss_hot) to 918 MHz
CMFB crossover against the CM pole, ss_cold     at most a third          0.29 (0.11 to 0.31 elsewhere)
Effective strap resistance of sp and sn         at most 1 % of R_S4/2    0.47 to 0.50 ohm, 0.71 to 1.10 %
==============================================  =======================  ================================

C_s misses the plan: the tails give 209 to 249 fF, the pair's source junction 104 to 149 fF, the
off switches 108 to 135 fF, the off strings' poly 73 to 107 fF, and the drawn wiring 306 fF. The
switched poles take up what it costs (no code rises), so the rows over the band hold. The strap
resistance is 0.9 to 1.0 % of the nominal R_S4/2, and 1.05 to 1.10 % at the ff corners, where the
low resistors shrink R_S4/2. The tail's VDSAT is 171 mV at ff_hot against the plan's 150 mV, with
0.138 V of VDS - VDSAT left at the trough of the 0 dB swing. These three stand in
``signoff/pending``. The follower gain A_f is 0.885 to 0.915 (plan 0.9), and the mid-scale trim
costs a further 0.38 dB in both channels.

**Poles.** The bandwidth at +12 dB is 631 MHz at tt and 533 MHz at ss_hot (row 300 MHz). The load
row reads 0.47 to 0.70 deg against the plan's 1.1 deg estimate and the 2 deg limit.

Crossed corners
---------------

``make crossed`` runs the short benches once without mismatch at six crossed corners
(``signoff/crossed/iqvga_crossed.toml``, outside CI, commit 4f2de90): ss at -40 C and 1.98 V with
high passives, ff at 95 C and 1.62 V with low and with high passives, ss at -40 C and at 95 C,
1.62 V, with low passives, and ff at -40 C, 1.98 V, with high passives. Every row of those benches
holds at all six. The least margins: HD3 -45.35 dBc at ss, 95 C, 1.62 V, low passives (the first
circuit read -39.08 dBc there, with 46 mV of tail VDS - VDSAT against 81 mV now), steps at 100 MHz
2.87 to 3.19 dB, steps over the band 2.76 to 3.20 dB, flatness at most 0.48 dB, bandwidth at least
554.6 MHz, CMFB margin at least 78.0 deg, load rows at most 0.0040 dB and 0.69 deg, bias settled
within 0.43 us with the output common mode at 0.407 V or more, model against the transistors
within 0.0026 dB, image rejection without mismatch at least 61.55 dBc, and after the trim search
at least 61.95 dBc.

Integration
-----------

The following figures come from the datasheet bench (``signoff sim signoff/iqvga.toml datasheet
--corner C --samples 0`` at each corner through ``make datasheet`` in the CI clone of commit
4f2de90, with the array extracted and Q's trim at mid-scale). No row judges them, so ``signoff
run`` does not run the bench.

**Input impedance.** Each channel's input is the trim DAC's shunt in parallel with the pair's gates
and the wiring. Between inp and inn:

=========  =====================  ==================
Corner     Conductance, 1 MHz     Capacitance
=========  =====================  ==================
tt         446 uS (2.24 kohm)     339 fF
ss_cold    404 uS (2.48 kohm)     349 fF
ss_hot     381 uS (2.63 kohm)     333 fF
ff_cold    532 uS (1.88 kohm)     351 fF
ff_hot     499 uS (2.00 kohm)     331 fF
=========  =====================  ==================

**Output noise.** Differential output noise density of I at tt, from ``.noise`` with the 50 ohm
sources included. The IP has no clock, so this is its noise. The share of the res_high_po
resistors is counted from the device contributions, and the bench fails if it is zero.

======  =================  =================  ==========================
Code    1 MHz (nV/rtHz)    20 MHz (nV/rtHz)   res_high_po, 1 / 20 MHz
======  =================  =================  ==========================
0 dB    32.3               19.3               3.0 % / 8.3 %
+3 dB   30.7               18.7               3.9 % / 10.4 %
+6 dB   28.7               18.0               5.2 % / 13.2 %
+9 dB   25.9               17.2               7.3 % / 16.5 %
+12 dB  22.4               16.6               10.4 % / 18.8 %
======  =================  =================  ==========================

The MOS devices make the rest. By instance, the gain array (pairs, tails and switches with the
degeneration) gives 68 to 90 % of the noise power, I's load and CMFB amplifier 8 to 19 %, the
follower 2 to 4 %, the sources behind the inputs 0.2 to 9 %, and the bias and the trim DAC under
0.5 %, as the bias's noise is common to both sides. Flicker noise lifts the 1 MHz figures. Over the
corners the 20 MHz figure at 0 dB spans 16.3 (ss_cold and ff_cold) to 21.7 nV/rtHz (ss_hot).

**Supply current**, both channels and the bias, from the operating point:

=========  ==========  ==========
Corner     Current     Power
=========  ==========  ==========
tt         7.86 mA     14.15 mW
ss_cold    5.04 mA     8.17 mW
ss_hot     7.20 mA     11.66 mW
ff_cold    8.45 mA     16.73 mW
ff_hot     12.09 mA    23.94 mW
=========  ==========  ==========

The bias current follows 1/(mu R) from the constant-gm bias, so the supply current moves about
2.4 to 1 between ff_hot and ss_cold. The specification sets power at tt alone, and at ff_hot,
1.98 V, the IP draws 23.9 mW.

**Power-up.** During a 1 us supply ramp the output common mode of both channels rises to 1.12 to
1.17 V near the end of the ramp, falls to 0 V as the CMFB loop takes hold, and is within 10 mV of
its final value 1.10 to 1.61 us after the ramp starts (``python3 doc/plot_datasheet.py --tables``
on the function bench's nominal runs of the same CI run). The mixer must tolerate this excursion at
power-up, or be held off for about 1.7 us.

Plots
-----

The PNG files below are drawn by ``python3 doc/plot_datasheet.py`` (``make datasheet``) from the
run folders of the CI run of commit 4f2de90 and the model's records.

- ``doc/datasheet_gain.png``: gain of I against frequency at every code, tt, extracted array.
- ``doc/datasheet_steps.png``: each 3 dB step of I (solid) and Q (dotted) from 1 to 200 MHz at
  every corner, with the limits of the step rows.
- ``doc/datasheet_irr_model.png``: the model's image rejection against frequency, worst of the
  nominal run and the 30 tt samples at each code.
- ``doc/datasheet_trim.png``: the worst image rejection over the steps of each tt sample, before
  and after trim.
- ``doc/datasheet_hd3.png``: HD3 of the worse channel at every code and corner.
- ``doc/gain_array.png``: the drawn gain array, 200.0 by 296.1 um.
