IQVGA datasheet
===============

IQVGA is a matched pair of baseband variable-gain drivers, I and Q, for the direct-conversion
transmitter of a millimetre-wave backhaul chip in SKY130. It takes the transmit DACs' differential
baseband at 1.05 V common mode and drives the up-conversion mixer from source followers. The gain
runs from 0 to +12 dB in four 3 dB steps, set by static thermometer pins, and both channels move
together. Its main figure is image rejection: at least 35 dBc at 100 MHz without trim, over every
gain step, corner and mismatch sample. A six-bit shunt DAC at each channel's input, with its search
logic, trims Q's gain against I's for each step, and takes the worst of 30 parts at tt from 42 to
53 dBc.

Each channel is an nfet_01v8_lvt pair with split tails and a res_high_po degeneration array across
its sources, switched at the strings' midpoints (virtual grounds) by the gain pins. A pfet_01v8_lvt
load with R_L across it and a five-transistor CMFB amplifier set the core output, and body-tied lvt
followers in their own p-wells drive the mixer. One constant-gm bias on the pair's own device type
serves both channels, so gm times the degeneration resistance, and with it every step, holds over
process and temperature. The gain array of both channels is drawn as one common-centroid array
(``layout/gain_array.py``, ``doc/gain_array.png``). Every other cell is a hand-written schematic.

Unless stated otherwise, figures are from ``signoff run signoff/iqvga.toml`` on commit 9f271c3
(2026-12-20) with the gain array drawn and extracted (capacitance only) and every other cell as
its schematic. The schematic column is the same configuration with the array's layout key removed
(``signoff run --only spec`` on a scratch copy of the same commit). Both runs hold Q's trim at
mid-scale, as after reset. Figures marked *model* come
from the Verilog-A channel model, whose parameters come from block runs of the same corner.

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
trim0 to trim5             input      Q's trim code from trim_sar (trim5 is the MSB), 100000 after reset
=========================  =========  ==================================================================

A code that is not a thermometer code (t1 and t3 high, say) switches in the segments that its pins
name, so both channels still move together. No pin powers the IP down. The trim pins move only Q's
shunt. I's DAC is held at mid-scale inside the IP, so that both inputs carry the same load.

trim_sar, the search logic, is delivered as RTL, which the kit's stock flow places and routes on
sky130_fd_sc_hd (``make flow``). In the sign-off run it came to 345 cells and 3433 um2 of design
area. It sits in the transmitter's digital domain:

=========================  =========  ==================================================================
Port                       Direction  Description
=========================  =========  ==================================================================
clk, rst_n                 input      50 MHz calibration clock, asynchronous active-low reset
cal_start                  input      Starts a search for the step selected by t1 to t4, one clock high
q_high                     input      Loopback decision: 1 while Q's output amplitude exceeds I's
t1, t2, t3, t4             input      Gain pins, which also select the stored code (number of pins high)
cal_done                   output     High once a search has ended, until the next start
trim[5:0]                  output     Q's trim code of the selected step, or the trial code during a search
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
     - 35.91
     - 58.19
     - 89.15
     - 35.91 (ss_hot, sample 24)
     - 34.32 (ss_hot, sample 5)
   * - Image rejection without mismatch (irr_systematic, project row)
     - >= 49 dBc
     - 57.50
     - 58.19
     - 62.36
     - 57.50 (ss_cold)
     - 125.9 (ss_cold)
   * - Image rejection of the drawn array alone, tt, 30 samples (array_irr)
     - >= 35 dBc
     - 42.06
     - 
     - 89.15
     - 42.06 (tt, sample 24)
     - not run
   * - -3 dB bandwidth at +12 dB
     - >= 300 MHz
     - 462.6
     - 528.4
     - 626.8
     - 462.6 (ss_cold)
     - 589.4 (ss_cold)
   * - Each 3 dB step at 100 MHz
     - 2.5 to 3.5 dB
     - 2.519
     - 2.758 to 2.916
     - 3.221
     - 2.519 (ss_hot, first step)
     - 3.568 (ff_cold), missed
   * - Gain at 100 MHz, reported
     - none
     - -0.691
     - -0.411 to 11.08
     - 11.62
     - -0.691 to 11.62
     - -1.742 to 11.68
   * - HD3 at 0.5 Vppd, 20 MHz
     - <= -40 dBc
     - -68.05
     - -61.31 to -55.35
     - -45.74
     - -45.74 (ss_hot, 0 dB)
     - -45.67 (ss_hot)
   * - Gain change, load 200 to 400 fF a side
     - <= 0.2 dB
     - 0.0053
     - 0.0070
     - 0.0081
     - 0.0081 (ss_cold)
     - 0.0085 (ss_cold)
   * - Phase change, load 200 to 400 fF a side
     - <= 2 deg
     - 0.481
     - 0.589
     - 0.709
     - 0.709 (ss_hot)
     - 0.704 (ss_hot)
   * - Power, tt
     - <= 18 mW
     - 
     - 14.75
     - 
     - 14.75
     - 14.75
   * - Whole circuit from power-up, image rejection, tt (function_typical)
     - >= 35 dBc
     - 
     - 71.49
     - 
     - 71.49
     - 111.1
   * - Whole circuit from power-up, image rejection (function)
     - >= 35 dBc
     - 70.75
     - 71.49
     - 76.12
     - 70.75 (ss_cold)
     - 95.1 (ss_cold)
   * - Whole circuit, 5 samples a corner (function_mismatch, project row)
     - >= 35 dBc
     - 41.39
     - 
     - 86.12
     - 41.39 (ss_hot, sample 5)
     - 33.95 (ss_hot, sample 5), missed
   * - Whole circuit, each step at 20 MHz (function_step, project row)
     - 2.5 to 3.5 dB
     - 2.897
     - 2.945 to 3.649
     - 3.687
     - 3.687 (ff_cold, first step), missed
     - 3.703 (ff_cold), missed
   * - Output common mode
     - 0.3 to 0.7 V
     - 0.413
     - 0.452
     - 0.493
     - 0.413 (ss_hot)
     - 0.413 (ss_hot)
   * - CMFB phase margin
     - >= 60 deg
     - 76.45
     - 78.97
     - 82.52
     - 76.45 (ff_cold)
     - 79.77 (ff_cold)
   * - Bias settling after 1 us and 1 ms ramps
     - <= 10 us
     - 0
     - 0
     - 0.201
     - 0.201 (ss_cold)
     - 0.198 (ss_cold)
   * - Image rejection after trim, tt, 30 samples (trim_irr, project row)
     - >= 50 dBc
     - 52.87
     - 
     - 66.52
     - 52.87 (tt, sample 27)
     - 58.35 (tt, sample 5)
   * - Image rejection after trim, other corners, 5 samples each (trim_irr_corners, project row)
     - >= 50 dBc
     - 52.05
     - 
     - 66.19
     - 52.05 (ss_hot, sample 5)
     - 54.48 (ss_hot, sample 5)
   * - *Model* against the transistors, gain at 100 MHz (model_agreement)
     - <= 0.25 dB
     - 0.0036
     - 0.0046
     - 0.0066
     - 0.0066 (ss_hot)
     - 0.0032 (ss_hot)
   * - *Model* image rejection 1 to 200 MHz, tt, 30 samples (irr_wideband, stretch)
     - >= 40 dBc
     - 41.08
     - 53.14
     - 57.98
     - 41.08 (tt, sample 6, 0 dB, 200 MHz)
     - 44.78 (tt, sample 2)
   * - trim_sar self-checking bench, failed checks (trim_logic)
     - 0
     - 
     - 0
     - 
     - 0 of 359 checks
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
     - 0, 9.885 ns, 0.232 ns
     - same RTL

The array_irr row is from ``signoff run signoff/gain_array.toml`` on commit 0f00b4f, which ended
SIGNOFF PASS. That row names no corners, so signoff runs its samples at tt alone. The schematic
holds no wiring of the array, so its first step and its bandwidth read high and its
systematic image rejection is far better than the drawn array's. Only the extracted column is
signed off. The two columns' mismatch samples are different draws, because the extracted netlist
holds its devices in another order.

The first step in the 20 MHz transient (function_step) misses its upper limit by up to 0.19 dB and
stands in ``signoff/pending``. The wiring capacitance at the pair sources shunts the 0 dB code's
degeneration above a few tens of MHz, so in the model's fit at tt the 0 dB code gains 1.1 dB from
10 to 100 MHz (the gain plot below) while the +3 dB code gains 0.3 dB. The segments are sized for the specification's
row at 100 MHz (gain_step, 2.52 to 3.22 dB), and on the 0.25-unit grid no count meets both. The
three attempts are in the design notes.

Gain trim
---------

Q's trim DAC is six binary-weighted res_high_po strings across Q's inputs, each split at a
pfet_01v8_lvt switch in its own n-well tied to the midpoint, so each switch sees 1.05 V of VSG with
no body effect at every corner. I carries the same cell held at 100000. The shunt attenuates the
channel by 1/(1 + 100 ohm x G), so the LSB is 0.1 % of gain and the span about 6 %.

==========================================  =============================================================
LSB (tt; ss_hot to ff_cold)                  13.97 uS, 0.14 % (11.94 to 16.66 uS)
Span about mid-scale                         +-4.5 % at tt, +-3.8 % at ss_hot
Least step between codes                     0.93 LSB (ss_cold)
Ron/R of the switches                        4.4 to 4.9 % at tt, at most 5.3 % at any corner
Gain loss at mid-scale, both channels        0.380 dB at tt (0.326 at ss_hot to 0.452 dB at ff_cold)
Codes found over all samples and steps       17 to 35
==========================================  =============================================================

The figures of the first five lines are from ``python3 sizing/trim_switch.py`` on commit 9f271c3,
and the codes from the trim search bench of the sign-off run. The code also moves Q's phase a
little, since an off switch's gate and well hang on its string's midpoint. On the first, narrower
DAC a scratch AC sweep of all 64 codes at tt moved it by -0.20 to +0.25 deg. The sweep was not
repeated on the present DAC, whose switches are 1.4 times wider.

The trim search bench runs the project's trim_sar in Icarus for every decision and the whole IP in
ngspice for every trial point (35 AC points a run). The spread over the samples falls as follows.

=========  =======  ============================  ============================
Corner     Samples  Worst before / median, dBc    Worst after / median, dBc
=========  =======  ============================  ============================
tt         30       42.06 / 55.39                 52.87 / 58.66
ss_cold    5        45.96 / 52.82                 53.99 / 57.45
ss_hot     5        40.97 / 49.42                 52.05 / 55.71
ff_cold    5        47.03 / 54.15                 56.05 / 59.00
ff_hot     5        46.82 / 54.24                 55.68 / 58.45
ss_hot     30       35.91 / 49.92                 48.85 / 58.86
=========  =======  ============================  ============================

After trim the amplitude error is under 0.01 dB and the phase error that is left sets the figure
(0.25 deg in the worst tt sample). The last line is the longer record ``make trim-record
CORNER=ss_hot`` (``signoff sim signoff/iqvga.toml trim --corner ss_hot --samples 30`` on commit
9f271c3), outside CI. Two of its 30 samples end below the 50 dBc target, 48.85 dBc (sample 24) and
49.38 dBc (sample 27). Their amplitude is trimmed to under 0.01 dB at codes 5 to 8, well inside
the range, but 0.41 and 0.36 deg of phase error remain, which an amplitude trim cannot remove.
This stands in ``signoff/pending``, and the error budget below traces it. The search keeps a bit
only while Q is the larger channel, so it ends up to one LSB high on Q, and a part that needed
no trim can come out a few dB lower. Eight of the 50 samples of the sign-off run did, from 62.7 to
70.2 dBc before trim to 58.7 to 61.3 dBc after. The codes of one part differ by up to 2 between
steps, as the design review foresaw (T2).

Channel model
-------------

``model/channel.va`` models one channel from the source voltage to the mixer load as a gain per
code with a core section (a pole, a pole pair and two zeros) and a follower section (a pole pair
and a zero). The model bench fits each section to block runs at the corner and sample being
signed off, the gain core with its load and each follower alone, and then compares the model with
the whole IP at 100 MHz. Without mismatch the model's gain at 100 MHz is within 0.0066 dB of the
transistors at every code and corner. Its image rejection at 100 MHz reads 2 to 3 dB higher than
the IP's (61.0 against 58.2 dBc at tt), because part of the IP's systematic error is coupling
between the channels in the array, which a model of one channel does not carry.

The model's gain of I at tt without mismatch (``python3 -m measure.model_records gain`` on the run
folder, through ``make datasheet`` on commit 0f00b4f):

======  ======  ======  =======  =======  =======  ======  ============
Code    1 MHz   10 MHz  100 MHz  200 MHz  500 MHz  1 GHz   -3 dB (MHz)
======  ======  ======  =======  =======  =======  ======  ============
0 dB    -1.516  -1.503  -0.413   1.536    4.660    4.254   above 1000
+3 dB   2.173   2.176   2.497    3.215    4.717    3.965   above 1000
+6 dB   5.216   5.216   5.256    5.341    5.297    3.819   above 1000
+9 dB   8.260   8.259   8.165    7.896    6.492    3.824   728
+12 dB  11.230  11.228  11.080   10.660   8.463    4.447   528
======  ======  ======  =======  =======  =======  ======  ============

Over the 30 tt samples the model's least image rejection from 1 to 200 MHz is 41.08 dBc (sample
6, 0 dB code), and every code's least value falls at 200 MHz (``python3 -m measure.model_records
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
tt         0.22 %           0.08 deg          0.41 %        0.08 deg       0.0157 (42.1 dBc)
ss_cold    0.24 %           0.09 deg          0.55 %        0.10 deg       0.0182 (40.8 dBc)
ss_hot     0.24 %           0.09 deg          1.03 %        0.19 deg       0.0316 (36.0 dBc)
ff_cold    0.20 %           0.07 deg          0.29 %        0.05 deg       0.0102 (45.8 dBc)
ff_hot     0.20 %           0.07 deg          0.38 %        0.06 deg       0.0135 (43.4 dBc)
=========  ===============  ================  ============  =============  ==================

The systematic part is a third of its budget in amplitude and under half in phase, so the drawn
array's mirror symmetry holds. The random amplitude error matches the plan at tt and exceeds it
by 2.3 times at ss_hot, and that is what leaves the irr row 0.9 dB of margin there. The excess is
common to every code (from 1.08 % at 0 dB to 0.96 % at +12 dB), so it comes from a part that every
code shares, not from the degeneration. ``sizing/size.py`` points at the load's output
resistance: r_op is only 0.8 to 1.0 times R_L/2 against the plan's 20 times, so the gain weighs
r_op about as heavily as R_L (0.51 against 0.47), and the load's gds must match within 0.2 % to
stay inside the plan's 0.10 % row. The runs do not separate r_op from the followers and the tails,
so this is the likely cause rather than a measured one. The random phase error at ss_hot
(0.19 deg, three times the plan) grows with it, as a spread in the core output's resistance moves
its pole too. The trim removes the amplitude part whatever its source, but not the phase, and
that is what leaves two of 30 ss_hot samples below 50 dBc after trim (see Gain trim).

**Gain plan.** The plan's three terms against ``python3 sizing/size.py`` (commit 45cf285):

====================================  =====================  ===================================
Term                                  Plan                   Design, over the corners
====================================  =====================  ===================================
r_op against R_L/2                    at least 20            0.79 (ss_hot) to 1.03 (ff_cold)
\|Z_t\| against R_S0/2 at 100 MHz     at least 10            2.12 (ss_hot) to 3.19 (ff_cold)
Rounding and spread on every step     at most 0.1 dB         first step 0.23 to 0.53 dB high
====================================  =====================  ===================================

None of the three is met, and the runs show what that costs. The steps at 100 MHz spread from
2.52 to 3.22 dB (limit 2.5 to 3.5), the first step is the outlier at every corner, and at 20 MHz
the first step reads 0.4 to 0.6 dB higher again (function_step). r_op sets much of the absolute
gain (-0.69 to +11.62 dB over the corners against the plan's 0 to +12 dB) and, as above, of the
random error at ss_hot. The follower gain A_f is 0.884 to 0.914 (plan 0.9) and the mid-scale trim
costs a further 0.38 dB in both channels.

**Poles.** The plan puts the core output pole at 900 MHz or more at tt, the follower pole at
3.5 GHz or more, and the bandwidth at +12 dB at 700 MHz (tt) and 450 MHz (ss_hot). The model's
fits at tt put the core's dominant pole near 545 MHz at +12 dB, set by R_L with the array's output
wiring (86 to 88 fF a node) and the load's drain, and the follower's real pole near 2.3 GHz.
The bandwidth at +12 dB is 528 MHz at tt, 474 MHz at ss_hot and 463 MHz at ss_cold, so the
row (300 MHz) holds with 163 MHz to spare, while the plan's own targets are missed. The phase the
load can move goes with the follower's output resistance, and the load row reads 0.48 to 0.71 deg
against the plan's 1.1 deg estimate and the 2 deg limit.

Integration
-----------

The following figures come from the datasheet bench (``signoff sim signoff/iqvga.toml datasheet
--corner C --samples 0`` at each corner through ``make datasheet`` on commit 0f00b4f, with the
array extracted and Q's trim at mid-scale). No row judges them, so ``signoff run`` does not run
the bench.

**Input impedance.** Each channel's input is the trim DAC's shunt in parallel with the pair's gates
and the wiring. Between inp and inn:

=========  =====================  ==================
Corner     Conductance, 1 MHz     Capacitance
=========  =====================  ==================
tt         446 uS (2.24 kohm)     312 fF
ss_cold    404 uS (2.48 kohm)     322 fF
ss_hot     381 uS (2.63 kohm)     307 fF
ff_cold    532 uS (1.88 kohm)     324 fF
ff_hot     499 uS (2.00 kohm)     304 fF
=========  =====================  ==================

**Output noise.** Differential output noise density of I at tt, from ``.noise`` with the 50 ohm
sources included. The IP has no clock, so this is its noise. The share of the res_high_po
resistors is counted from the device contributions, and the bench fails if it is zero.

======  =================  =================  ==========================
Code    1 MHz (nV/rtHz)    20 MHz (nV/rtHz)   res_high_po, 1 / 20 MHz
======  =================  =================  ==========================
0 dB    50.9               31.9               1.4 % / 3.6 %
+3 dB   49.3               31.1               2.1 % / 5.1 %
+6 dB   47.5               30.2               2.8 % / 7.0 %
+9 dB   44.9               29.0               4.0 % / 9.6 %
+12 dB  41.7               27.6               5.6 % / 12.8 %
======  =================  =================  ==========================

The MOS devices make the rest. By instance, the gain array (pairs, tails and switches with the
degeneration) gives 74 to 84 % of the noise power, I's load and CMFB amplifier 14 to 24 %, the
follower about 1 %, and the bias and the trim DAC under 0.1 %, as the bias's noise is common to
both sides. Flicker noise lifts the 1 MHz figures. Over the corners the 20 MHz figure at 0 dB
spans 27.4 (ss_cold) to 34.4 nV/rtHz (ff_hot).

**Supply current**, both channels and the bias, from the operating point:

=========  ==========  ==========
Corner     Current     Power
=========  ==========  ==========
tt         8.20 mA     14.75 mW
ss_cold    5.32 mA     8.62 mW
ss_hot     7.48 mA     12.12 mW
ff_cold    8.84 mA     17.51 mW
ff_hot     12.49 mA    24.72 mW
=========  ==========  ==========

The bias current follows 1/(mu R) from the constant-gm bias, so the supply current moves about
2.3 to 1 between ff_hot and ss_cold. The specification sets power at tt alone, and at ff_hot,
1.98 V, the IP draws 24.7 mW.

**Power-up.** During a 1 us supply ramp the output common mode of both channels rises to 1.14 to
1.20 V near the end of the ramp, falls to 0 V (55 mV at ff_hot) as the CMFB loop takes hold, and is
within 10 mV of its final value 0.97 to 1.17 us after the ramp starts (``python3
doc/plot_datasheet.py --tables`` on the function bench's nominal runs of commit 9f271c3). The mixer
must tolerate this excursion at power-up, or be held off for about 1.2 us.

Plots
-----

The PNG files below are drawn by ``python3 doc/plot_datasheet.py`` (``make datasheet``) from the
run folders of commit 9f271c3 and the model's records.

- ``doc/datasheet_gain.png``: gain of I against frequency at every code, tt, extracted array. The
  0 dB code peaks above 100 MHz where the source wiring shunts its degeneration.
- ``doc/datasheet_irr_model.png``: the model's image rejection against frequency, worst of the
  nominal run and the 30 tt samples at each code.
- ``doc/datasheet_trim.png``: the worst image rejection over the steps of each tt sample, before
  and after trim.
- ``doc/datasheet_hd3.png``: HD3 of the worse channel at every code and corner.
- ``doc/gain_array.png``: the drawn gain array of the second gain plan, 200.0 by 296.1 um. The
  figures of this datasheet are from the first gain plan's array.
