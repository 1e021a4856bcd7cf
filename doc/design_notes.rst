Design notes
============

Each entry is a failure met while the first circuit was brought up, with its cause and the fix
that went into the netlists or benches.

Gain range limited by the load's output resistance
--------------------------------------------------

With R_L at 1 kohm per half, the top code reached only +10 dB at tt. The pfet_01v8_lvt load at
L = 0.5 um has r_op of about 2.6 kohm at 1 mA, so each half of R_L was loaded down to about
720 ohm and the degeneration could not buy the missing gain without driving T below 1. R_L was
doubled to 2 kohm per half (four strings of four units). The core pole moved down to give about
500 MHz of bandwidth at +12 dB, which still clears the 300 MHz row. Note that r_op is now only
about 1.2 times R_L/2, against the plan's 20 times. Longer loads would fix that, but at
L = 1 um the same current needs about 1.2 mm of width, and the drain capacitance would cost more
bandwidth than the extra r_op is worth. r_op moves the absolute gain over the corners, but it
does not enter the step ratios, and its I/Q mismatch is part of the irr row's 30 samples.

Tail headroom at the pair sources
---------------------------------

With a 120 um pair the sources sat at 0.33 V at tt, leaving little room for the tails at ss_cold
with the 0 dB swing. The pair was widened to 200 um, which lifts the sources to about 0.36 V at
tt. The hd3 bench prints the least tail VDS - VDSAT over the cycle to keep watch on it. The
extracted array renumbers the tails, so their VDSAT is read from the bias's vbn diode plus 10 mV,
which covers the 5.1 to 8.7 mV by which the diode reads low at the five corners.

CMFB phase margin
-----------------

The first loop (80 % of the load fixed, 20 % under the OTA, 0.8 pF at the OTA output) had 43
degrees of margin at tt, and at ff_hot its DC loop gain fell to 12 dB. Two faults were at work.
The fixed load's gate comes from a diode at VSD = VSG (about 0.5 V at ff), while the load itself
sits at about 1 V, so with the load's short L the fixed part ran about 25 % high and switched
the controlled part off. Also, the OTA's gm put the unity-gain frequency at about 130 MHz,
too close to the pole of the core output's common-mode node. The split was moved to 60 % fixed
and 40 % controlled, the OTA input pair was made narrow and long (2/1 um) to cut its gm, and the
compensation capacitor is now 3.2 pF. The margin is 67 to 72 degrees over the corners.

Power-up transients stalled ngspice
-----------------------------------

The start-up bench stopped with "timestep too small" at ss_cold. There were two causes.

- The baseband inputs sat at 1.05 V from t = 0 while every other node started at 0 V, so the
  pair's gates kicked the core outputs above the rising supply. The rig now ramps the input
  common mode with the supply (as the driving DAC's output would), so the power-up benches
  really start from every node at 0 V.
- The kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) scales its
  series resistance by the instance area, which leaves a few picohms. When the follower's well is
  briefly forward biased during the ramp the matrix becomes ill-conditioned and the time step
  collapses. The follower's well junction was first held at a fixed 80 fF, its reverse-bias
  capacitance from the kit's model at 1.35 V. It is now the kit's noresistor model of the same
  junction (see below). The replica in the bias keeps the regular kit diode, which never forward
  biases there.

A cosine start in the hd3 bench
-------------------------------

The rig drives I with a cosine, which steps from the operating point at t = 0 and forced
sub-picosecond steps at the start of every hd3 transient. The hd3 bench starts both tones at
zero phase, since the I/Q phase does not matter there.

Wrong junction for the replica's well
-------------------------------------

The first bias netlist modelled the replica's p-well with sky130_fd_pr__diode_pw2nd_05v5, which
is the N+ to p-well junction, not the well to deep n-well. It now uses the kit's pw2dn model.

Follower pole below the plan's figure
-------------------------------------

The plan expected the follower's output pole at 3.5 GHz or more at tt, from 150 ohm and 300 fF.
``sizing/follower_ac.py`` puts it at 1.95 GHz (ss_hot) to 2.9 GHz (ff_cold), because the sink's
drain (400 um wide) and the well junction add about 250 fF to the mixer's 300 fF. The phase at
100 MHz is still only about 2 degrees, and the load row moves it by 0.7 degrees at most, so the
sink is left at its size.

Follower well junction on the kit's noresistor diode
----------------------------------------------------

The fixed 80 fF in the follower was an ideal part standing in for a kit device. The kit also
ships ``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor`` (in
``libs.tech/ngspice/parasitics``), the same junction with no series resistance, which
``signoff/iqvga.toml`` now includes. Two things were needed to use it. The model scales its
capacitance by two multipliers that the continuous library does not define, so
``netlist/well_diode.spice`` sets them from the library's own pw2dn corner parameter. The
schematics are simulated with every kit diode written as a subcircuit instance, as the
continuous library defines its diodes, so the same file wraps the model in a subcircuit of its
own name. Each follower's junction carries the well's area and perimeter (14 x 13 um, 182 um^2
and 54 um).

The power-up benches run at every corner with it (``signoff sim signoff/iqvga.toml BENCH
--corner C``, 2026-12-20). The power row holds at tt alone, so the other corners' power is
given for reference. The regular pw2dn with the same area still stops startup at ss_cold
with "timestep too small" at 0.98 us.

=========  ==========  ==========  =========================
Corner     settle_us   power (mW)  function, worst irr (dBc)
=========  ==========  ==========  =========================
ss_cold    0.203       8.64        206.5
tt         0           14.74       236.3
ss_hot     0.083       12.13       227.0
ff_cold    0           17.45       226.2
ff_hot     0           24.67       225.6
=========  ==========  ==========  =========================

Note that the two kit models do not agree on the capacitance. At 1.35 V of reverse bias the
noresistor model gives 61 fF at tt, 76 fF at ss_hot and 46 fF at ff_cold, where the regular
pw2dn gives 78, 90 and 67 fF for the same area and perimeter. The difference is in the area
term. It hardly matters here, because the follower's output sits at about 100 ohm. At ss_hot
with the present gain array, the ac bench gives 371.77 MHz of bandwidth with the fixed 80 fF,
371.78 MHz with the noresistor model and 371.70 MHz with the regular pw2dn (AC only), and the
load bench gives a phase change of 0.718, 0.718 and 0.716 degrees. With the first gain array
they are 401.84 MHz and 0.7165 degrees with the fixed 80 fF, and 401.87 MHz and 0.7165 degrees
with the noresistor model.

The first gain step and the tail impedance
------------------------------------------

The first netlist's 0 to +3 dB step was its least margin: 2.75 dB at ss_hot against the
specification's 2.5 dB, and 2.75 to 3.05 dB over the corners, while the later steps stayed
within 2.97 to 3.13 dB. The cause is the tail's own impedance Z_t, which sits across each half
of the degeneration. ``sizing/size.py`` puts \|Z_t\| at 100 MHz at 3.1 to 4.2 kohm (r_o of 4 to
10 kohm with 300 to 370 fF of drain capacitance), only 3.6 to 5.6 times R_S0/2 against the
plan's 10. With the tails replaced by ideal copies of their own current (a diagnostic run
only), the 0 dB gain falls by 1.1 dB at ff_cold and 1.5 dB at ss_hot, and the first step
becomes 3.38 to 3.47 dB over the corners. The segments had been solved with Z_t at tt, so Z_t
sets the first step, and its spread over the corners (0.3 dB) is the spread of that step. The
other terms are not the cause. gm times the unit resistance stays between 25 and 28, and n
between 1.14 and 1.15, at every corner, and the load's r_op moves every code alike.

Larger \|Z_t\| was not reachable within the bias. The tails mirror a 25/1 um diode in the bias
cell, so they must keep L = 1 um and 20 times its width to keep 1 mA, and a cascode has no room
at the sources (0.23 V at the ss_cold trough in the hd3 bench). A 400 um tail (0.8 mA) put every step within
2.85 to 3.12 dB, but the CMFB's controlled load then carries only a quarter of the current, and
at ff_hot the cmfb bench showed the OTA output device's margin fall from 0.129 V to 0.002 V. At
300 um the controlled load turned off at ff_hot and the 0 dB gain fell to -1.4 dB. Doubling
every switch lifted the gains by 0.1 to 0.2 dB but lowered the first step by 0.04 dB, because
the junctions of the switches that are off also load the sources.

What does help is a higher source voltage, which raises the tail's VDS and r_o, with more gm.
The pair is now 260/0.35 um (was 200/0.5 um), which lifts the sources by 12 to 33 mV (0.392 V
at ss_hot, which now meets the plan's 0.38 V). The switches went to 2.4 um per quarter-unit of
conductance (Ron/R from 3.6 % to 2.4 % at tt) and S4 from 6 to 5.5 units a half. The grid of
0.25 units is too coarse at S0 and S1 (one quarter moves the 0 dB gain by about 0.7 dB), so
these three continuous changes were set from the ac bench at every corner, and the grid that
``sizing/size.py`` prints as its best differs from the netlist, because its gain expression
leaves out the capacitance at the pair sources. The aim was every step within 3 +/- 0.2 dB at
every corner and the tt gains within 0.2 dB of 0, 3, 6, 9 and 12 dB. It is met, with little to
spare at three points (2.816 dB at ss_hot, 3.194 dB at ff_cold and 12.196 dB at tt). The first
step still spreads by 0.29 dB over the corners. The change centres it, and it does not remove
the cause.

Gain at 100 MHz and bandwidth at +12 dB of the first netlist, from ``signoff sim
signoff/iqvga.toml ac --corner C`` on 2026-12-20:

=========  ===========================================  ================================  ===========
Corner     Gain, codes 0 to 4 (dB)                      Steps (dB)                        Bandwidth
                                                                                          (MHz)
=========  ===========================================  ================================  ===========
tt         -0.188, 2.739, 5.796, 8.826, 11.924          2.927, 3.058, 3.030, 3.098        499.3
ss_cold    -0.541, 2.338, 5.385, 8.414, 11.510          2.879, 3.047, 3.029, 3.096        427.8
ss_hot     -0.613, 2.137, 5.102, 8.087, 11.163          2.750, 2.966, 2.984, 3.076        401.8
ff_cold    0.107, 3.156, 6.281, 9.350, 12.477           3.049, 3.124, 3.069, 3.127        643.7
ff_hot     0.233, 3.104, 6.098, 9.072, 12.122           2.871, 2.994, 2.974, 3.050        603.3
=========  ===========================================  ================================  ===========

The same run on the present netlist:

=========  ===========================================  ================================  ===========
Corner     Gain, codes 0 to 4 (dB)                      Steps (dB)                        Bandwidth
                                                                                          (MHz)
=========  ===========================================  ================================  ===========
tt         -0.083, 2.907, 6.041, 9.167, 12.196          2.990, 3.134, 3.126, 3.029        460.8
ss_cold    -0.433, 2.481, 5.578, 8.674, 11.666          2.914, 3.097, 3.096, 2.993        396.0
ss_hot     -0.498, 2.318, 5.361, 8.438, 11.440          2.816, 3.043, 3.077, 3.001        371.8
ff_cold    0.191, 3.296, 6.490, 9.648, 12.697           3.105, 3.194, 3.158, 3.049        593.1
ff_hot     0.279, 3.261, 6.373, 9.481, 12.503           2.983, 3.112, 3.108, 3.022        555.2
=========  ===========================================  ================================  ===========

The other rows were run again on the new array (``signoff sim``, same date). The worst irr of
30 samples is 43.7 dBc at ss_hot (was 41.2), 45.4 dBc at ss_cold (was 44.1) and 51.7 dBc at tt
(was 47.9). HD3 is -50.6 dBc at ss_hot (was -50.5) and -54.1 dBc at ss_cold (was -53.9), with
the least tail margin at ss_hot up from 0.110 V to 0.134 V. Power at tt is 14.74 mW (was
14.72), the CMFB phase margin is 66.0 degrees at ss_cold and 71.2 degrees at ff_hot (was 67.0
and 72.0), and the load phase change at ss_hot stays at 0.72 degrees. The bandwidth drops by 30 to
50 MHz, because the wider pair adds drain capacitance at the core output (the wider switches
alone left it unchanged), and keeps 72 MHz above the specification's 300 MHz at ss_hot.

The drawn array: midpoint nets loaded the degeneration
-------------------------------------------------------

The first drawn array kept the schematic's one switch per segment. Each segment's midpoints
were gathered on met2 tracks along the channels and taken to the switches beside the array on
met3 buses, and extraction put about 200 fF on every midpoint net. With a segment switched off,
each half then shunts its source to ground through its midpoint, so at the 0 dB code the four
off segments added about a quarter to the conductance of S0. With the array extracted, the tt
gain at code 0 rose from -0.07 dB to +2.3 dB and the first step fell to 1.3 dB
(``signoff sim signoff/iqvga.toml ac --corner tt``, 2026-12-20). The schematic now gives every
string its own midpoint switch (subcircuits ``string`` and ``dstring``), sized by the same rule
of 2.4 um per quarter unit, and the layout puts each switch in its own column between the two
halves, so no midpoint net leaves its column. The strings' midpoints sit at one potential, so
the parallel switches act as one, and ``sizing/size.py`` reads them that way.

The drawn array: I and Q tracks side by side
--------------------------------------------

The first track order in the channels put each I track next to its Q twin. Extraction then
coupled dn_i to dn_q by 42 fF and gave dn_q 10 fF more to ground than dn_i, because only one of
the twins sat next to a vss track, and the run of the irr bench with no mismatch gave 46.8 dBc
at tt. Each side of a channel now holds I's tracks, a vss shield and Q's tracks in reverse
order, which the reflection about the array's horizontal axis maps onto itself with I and Q
exchanged, and the buses of twin nets span the same height. The same run then gave 55.5 to
76 dBc.

The drawn array: capacitance at the sources and outputs
-------------------------------------------------------

With the switches in their columns, extraction still put about 670 fF on each pair source and
270 fF on each core output, against a few fF in the schematic's wire loads. The bandwidth at
+12 dB fell to 264 MHz at tt and the first step to 2.2 dB, because the source capacitance
shunts R_S0/2 at 100 MHz. Most of it came from the transistor groups, where every finger carried
met1 along its whole length and every net had two met3 risers and wide straps. The drains of the
pair, and the drains and sources of the tails, now carry their current in li alone, which adds
about 20 ohm at a current-source output where it changes nothing. Each net has one riser no
wider than its strap, the output straps are 0.5 um, the pair's drains lie next to their row
with vss between I's and Q's, and the R_L columns sit in the middle of the array, so their
tracks stay short. The output now carries about 131 fF and each source about 430 to 470 fF, and
the bandwidth at ss_hot rose from 213 to 271 MHz. The specification's 300 MHz and the first
step still need the gain plan solved with this capacitance (see below).

The drawn array: latch-up distance of the midpoint switches
-----------------------------------------------------------

The switches inside the array were more than 15 um from any p-tap, which Magic reports as LU.2
for 174 places. A p-tap now runs across each switch zone just above the switches, in li only so
that the switches' met1 crosses it, and meets the tap ring at both ends.

The drawn array: pair gates too short for a wire each
-----------------------------------------------------

The drawing of the transistor groups runs a met1 wire from every gate to its strap, which needs
at least 0.48 um of gate length for the spacing to the strips beside it. The pair's 0.35 um gates
are joined instead by a poly bar under their island and contacted once in the gap to its left.

Odd unit counts in the transistor groups
----------------------------------------

Each tail is 50 fingers, or 25 two-finger units, and the pair's 26 fingers are 13 units, and an
odd count cannot sit point-symmetric about the group's centre. The placement spends each
device's last unit on the places nearest the centre, which leaves each tail's centroid about
0.1 um across and 0.2 um along the fingers from the centre. The pair's rows then hold 7 units of
one device and 6 of its twin, so the wiring of twin nets cannot be exact mirror images either.
The upside-down row swaps every I strap with its Q twin and the n side takes Q first, and the
straps' columns of twin nets then differ by about 0.01 ohm (``tests/test_layout.py``).

I/Q coupling in the drawn gain array
------------------------------------

The drawn array first coupled the I and Q channels through about 1.6 pF of wiring capacitance
in all, the largest parts between the pair sources (137 fF between the two sp nodes, 163 fF
between the two sn nodes, 72 and 90 fF across). At the low-gain codes the sources carry almost
the whole input, so a current coupled in there is scaled by R_S0 and the error is large. With the
channels in quadrature it does not cancel. At tt without mismatch, code 0 of the extracted array
had 0.34 dB and 0.66 degrees of I/Q error at 20 MHz (33.8 dBc, the same in the function bench's
transient and in AC), and 0.48 dB and 6.8 degrees at 100 MHz (23.7 dBc). The irr bench drove
both channels in phase, where the coupling cancels, and read 46.8 dBc at worst. It now drives Q
90 degrees behind I, as the function bench's tones are.

Two changes to the layout removed it. The pair and tail groups had interdigitated the devices
of both channels, so I's and Q's sources shared straps, risers and neighbouring fingers. Each
channel now has its own pair group and tail group, common-centroid between its p and n devices,
and Q's groups are the mirror images of I's about the array's axis. In the array, every
channel side had I's and Q's tracks crossed by the other channel's stubs, and all the stubs of a
side were sp or all sn, so the direct couplings (sp to sp, sn to sn) far outweighed the crossed
ones (sp to sn). Every second string is now flipped, with sn at the top, and each channel side
meets as many sp as sn stubs of the other channel. The differential current that Q's sources
couple into I's then cancels. After both changes the direct and crossed couplings came to 48.0
and 46.6 fF, and the irr bench with no mismatch gave 63.0 to 71.8 dBc at tt (``signoff sim
signoff/gain_array.toml array --corner tt --samples 0``, 2026-12-20), from 32.8 dBc before the
flip.

That balance held only by chance. With new segment counts the column order changed, and
alternate flipping left 48 same-net against 62 crossed-net neighbours among the source heads
where an I column meets a Q column. The crossed couplings then exceeded the direct ones by
3.9 fF, and the same run gave 45.3 dBc at tt, 0.07 dB and 0.4 degrees of error at the 0 dB code.
The script now chooses the flips (``balanced_flips``) so that the two counts differ by the
least that their parity allows (56 against 54). The couplings come to 27.3 fF direct and
26.2 fF crossed, and the run gives 58.2 to 61.2 dBc at tt and 57.8 to 61.0 dBc at ss_hot.


Bandwidth at +12 dB with the array's output wiring
--------------------------------------------------

With the array extracted, each core output carries about 131 to 138 fF of wiring on top of the
circuit's own capacitance there, and the bandwidth at +12 dB fell to 271 MHz at ss_hot, against
the specification's 300 MHz. The circuit's own part was mostly the load pair. At the operating
point at tt, the fixed half of the L = 0.5 um load alone (288 um) puts 172 fF of drain-gate and
76 fF of junction capacitance on its output, and the follower another 65 fF of gate-drain
capacitance. Each attempt below was judged with ``signoff sim signoff/iqvga.toml BENCH --corner
C`` on 2026-12-20, the first two on the array of commit dc02056, the next four on that of
0692b22 and the last, with the irr figures, on that of 82d9c9d.

===============================================  ===========================  ===========================================
Change (per side)                                Bandwidth at +12 dB (MHz)    Other rows
===============================================  ===========================  ===========================================
None                                             263.9 ss_hot, 314.6 tt
Load at L = 0.5 cut to half (144 + 96 um)        291.4 ss_hot, 335.3 tt       gain up 0.6 dB, as r_op rose
Load at L = 0.5 cut to a quarter (72 + 48 um)    317.1 ss_hot, 341.7 tt       cmfb margin 57.1 deg at ss_cold
Load at L = 0.5 cut to a third (96 + 64 um),     339.6 ss_hot, 366.8 tt,      hd3 -44.8 dBc at ss_hot (code 0); cmfb
follower 80 um, 2.5 pF at the OTA output         324.2 ss_cold                margin 67.5 deg at ss_cold
The same with a 60 um follower                   370.4 ss_hot, 332.5 ss_cold  hd3 -42.5 dBc at ss_hot; load phase 0.90 deg
Load at L = 0.35 (66 + 44 um), follower 120 um   424.6 ss_hot, 413.2 ss_cold  cmfb margin 82 to 86 deg; irr 37.0 dBc
Load at L = 0.35 (132 + 88 um), follower 120 um  435.0 ss_hot, 438.8 ss_cold  irr 41.6 dBc
===============================================  ===========================  ===========================================

A narrower load at L = 0.5 needed a larger compensation capacitor (50 x 50 um instead of 40 x 40
um) to keep 60 degrees, and a smaller follower (with its replica in the bias cell scaled with
it) cost HD3 at the 0 dB code, where the follower's and the tails' distortion no longer cancel
as before. A load at L = 0.35 um removes drain capacitance and, with its lower r_op, lowers the
resistance of the core output as well, so the pole rises on both counts. We kept the load at
L = 0.35 um with 66 + 44 um a side. At 132 + 88 um the irr bench with five samples gave 41.6 dBc
against 37.0 dBc at ss_hot (both on the array before the flips were balanced), but the OTA's
output device at ff_hot sat only 0.054 V above VDSAT with a DC loop gain of 23.8 dB, against
0.241 V and 30.4 dB with the narrower load, most likely because the wider fixed part runs
further above its share where the load's VSD exceeds its diode's. The CMFB keeps its 40 x 40 um
capacitor and the follower its size. The irr figures above are from ``signoff sim
signoff/iqvga.toml irr --corner ss_hot --samples 5``.
The first step with the source wiring
-------------------------------------

Extraction put 426 to 476 fF of wiring on each pair source (array of commit 0692b22), in parallel with the tail's own
300 to 360 fF, so at 100 MHz the source impedance at the 0 dB code is only about twice R_S0/2.
It raises the 0 dB gain more than the others, and by more at the slow corners, where R_S0 is
larger and the capacitance no smaller. The first step fell to 2.10 dB at ss_hot and 2.73 dB at
ff_cold (ac bench, present array and the first circuit).

``sizing/size.py`` now reads the total capacitance of xcore_i_sp and xcore_i_sn from
``build/extracted/gain_array.spice`` (written by ``signoff extract signoff/gain_array.toml
gain_array``, and the script fails if it is missing) and adds their mean to the tail's
capacitance in Z_t. Its one-channel ngspice check carries the same wiring on the schematic's
source and output nodes. The gain expression still sees only part of the effect: it puts the
spread of the first step over the corners at about 0.3 dB, where the ac bench on the extracted
array gives 0.6 to 0.85 dB. The segments were therefore chosen from the expression with its
per-code error at each corner taken from an ac run of the previous grid, and each choice was
checked with the ac bench at all five corners.

The array draws the strings two to a column, one in each band, and only S4 may end in a lone
string, so a half of S0 to S3 holds an even number of strings and the quarters left go to
strings of four units a side. ``sizing/size.py`` splits a segment the same way
(``legs_and_dlegs``). Grids tried, steps from the ac bench at the five corners with the load at
L = 0.35 um (66 + 44 um) on the array of commit 0692b22:

================================  ===================  ===================  ==============
Half conductances S0 to S4        First step (dB)      Other steps (dB)     Gain at tt (dB)
================================  ===================  ===================  ==============
2, 1.5, 2.25, 3.25, 5.5           2.495 to 3.378       2.782 to 3.313       -0.50 to 11.42
2.25, 1.75, 2.5, 3.75, 6.5        2.544 to 3.459       2.770 to 3.206       0.38 to 12.23
2.5, 1.75, 2.5, 4, 6.75           2.480 to 3.270       2.700 to 3.064       0.86 to 12.48
================================  ===================  ===================  ==============

Each quarter unit in S0 or S1 moves the first step by about 0.4 to 0.7 dB, so the grid cannot
centre the step finer than that, and with a spread of 0.85 to 0.9 dB no grid keeps every first
step within 3 +/- 0.2 dB. The first row of the table misses by 0.005 dB in Q at ss_hot (2.495
dB), and the third by 0.020 dB. The second
puts the tt gains within 0.4 dB of 0, 3, 6, 9 and 12 dB and leaves about 0.04 dB of margin at
each end of the first step (ss_hot and ff_cold), but its first step at 20 MHz is 4.02 to 4.11 dB
(next entry). The array of the main line's
commit 82d9c9d, with I's and Q's groups apart, has 369 to 389 fF of wiring on each source, but
its pair sources carry twice the diffusion (as = 83.2 um^2), and on it the same grid gives
2.556 to 3.463 dB, within 0.012 dB of the figures above, and 2.562 to 3.470 dB with a load of
132 + 88 um. The cause is the capacitance at the
sources against R_S0, and the grid can only centre it. More margin needs less of it, or
narrower spread of R_S0 times that capacitance over the corners.

The drawn array: the first step at 20 and at 100 MHz
----------------------------------------------------

The capacitance that the drawn array adds at the pair sources sits across R_S0/2 and lifts the
0 dB code's gain at 100 MHz, where the ac bench measures the steps, more than at 20 MHz, where
the function bench's transient measures them. At ss_hot the 0 dB gain rises by 1.65 dB from
20 to 100 MHz and the +3 dB code's by 0.56 dB, so the first step is 1.1 dB smaller at 100 MHz
than at 20 MHz. On the schematic, with the tail impedance alone, the difference is 0.6 dB. The
specification's gain_step row and the project's function_step row each allow 2.5 to 3.5 dB, so
that spread leaves almost no room. The attempts, each with the ac bench and an AC sweep of the
two lowest codes at ss_hot (``signoff sim``, 2026-12-20), each on the layout of its time:

=====================================================  ===============  ===============
Attempt                                                First step,      First step,
                                                       100 MHz (dB)     20 MHz (dB)
=====================================================  ===============  ===============
First drawn array, schematic's segments                1.98             not run
Less wiring at the sources (670 to 330 fF), segments    2.17             3.12
S0 2.25, S1 1.25, S2 2.0, S3 3.25, S4 5.5
Segments solved at 100 MHz with the extracted source   2.48             3.92
wiring: S0 2.0, S1 1.5, S2 2.25, S3 3.25, S4 5.5
S0 2.5, S1 1.5, S2 2.25, S3 3.25, S4 5.5               2.40             3.32
S0 2.25, S1 1.5, S2 2.0, S3 3.25, S4 5.5 (kept)        2.51             3.60
=====================================================  ===============  ===============

The 0.25-unit grid moves the first step by about 0.35 dB a grid step, while the window left by
the spread is under 0.1 dB at ss_hot, so no count meets both rows there. We kept the counts that
meet the specification's row at every corner. The function_step row misses at ss_hot by
0.1 dB and stays in ``signoff/pending``. The fix is less capacitance at the sources (the tail
group alone brings 88 fF and the pair group 83 fF of wiring to each) or a finer grid, such as a
string of eight units a side.

Gain-trim search logic (trim_sar)
---------------------------------

**X-optimism hides an unknown state in the reset test.** Icarus takes the ``else`` branch of an
``if`` on X, so a ``busy`` flag left out of the reset stays X without ever making an output X,
and a trim multiplexer fed straight from the gain pins reads mid-scale even while the pins are
X. Both were tried as modified copies of the RTL and the reset test counted 0 for each. In
hardware the first would start a stray search, and the second would follow the pins through
reset. We therefore reset every register, trim included, and at first took trim from a
register, so that it read 100000 through reset whatever the inputs did. That register followed
the pins only while the clock ran, and trim is now combinational (the last entry of this
section). The reset test still counts only what the outputs show, so a register left out of the
reset has to be caught by reading the RTL.

**Variable indices into packed arrays in the Icarus benches.** Icarus 13 refuses
``trim[run]`` on a packed two-dimensional net and ``unknown[run][index]`` on a packed
two-dimensional variable inside a task ("Array index expressions must be constant here"). The
reset test joins its instances' trim outputs into one flat vector read with ``[6*run +: 6]``
and keeps its per-run flags in an unpacked array.

**Reset removal after the clock tree.** With the clock propagated, the reset's release arrives
with a minimum input delay of 0 at the mean clock arrival, and the removal checks of 23 registers
failed by up to 0.54 ns (trim[3]) before the repair that follows the tree. That repair, run from
our own script because the port budgets move with the tree, added one hold buffer (a
dlygate4sd3) on rst_n. The routed block then holds 0.41 ns of hold slack at the slow corner and
0.23 ns at the fast one (``signoff sim signoff/iqvga.toml trim_flow --corner tt`` at commit
22b81e9).

**trim stood still once the clock stopped.** With trim taken from a register, it took the code
of the selected step only on a clock edge. A transmitter that calibrates the five steps, stops
the 50 MHz clock (its harmonics fall in the band) and then changes the gain kept the last
step's code on Q, which the budget puts at 47 to 50 dBc. trim is now a multiplexer without a
clock: mid-scale while rst_n is low, the trial code while a search runs, and otherwise the
stored code of the step that the pins select. rst_n selects mid-scale itself, so that reset
does not rest on the five stored codes being equal. The pin multiplexer is written as a
conditional operator, because with an ``if`` the X-optimism above returns. A copy of the RTL
without the rst_n term, written with an ``if``, counted 0 unknown outputs in the reset test.
Written with the conditional operator, the same copy counts 24 (6 in each run whose inputs are
X or Z during reset), and the RTL with the rst_n term counts 0. The logic bench now stops the
clock after a search of every step and walks the pins up, down and through 0110. The
registered RTL fails 13 of its checks, and the present RTL passes all 406 (``signoff sim
signoff/iqvga.toml trim_logic``, commit ccce78b). Through the stock flow the block is 303 cells
and 3194 um2 (was 345 and 3433), with no violation. Its worst setup path is now the
combinational one from a pin to trim, with 6.014 ns of slack at the slow corner (was 9.885 ns
on a register path), and the hold slack is 0.212 ns at the fast corner (was 0.232 ns), from
``signoff sim signoff/iqvga.toml trim_flow`` at commit ccce78b.

The channel model: no Laplace filters in OpenVAF
------------------------------------------------

The first model wrote each section as ``laplace_nd``. OpenVAF crashes on ``laplace_nd`` and
refuses ``laplace_zp`` as unsupported, so every pole is an internal node with ``ddt``, and each
zero is built from the derivative of a state that its own equation already gives, so that no
input is differentiated. OpenVAF also compiles for the host's own CPU unless told otherwise,
and the Makefile passes ``--target_cpu generic``.

The channel model: fit shape and stability
------------------------------------------

A core section of one zero, one pole and one pole pair left up to 0.4 deg of misfit between
1 MHz and 1 GHz, and at ff_cold the linear fit of code 4 put a pole and a zero in the right
half-plane near 3 GHz. An AC run does not mind, but the model would not be stable. The core
section now has two real zeros, and the fit starts from a linear Sanathanan-Koerner solution
with its roots mirrored into the left half-plane, then searches on log frequencies and log q,
so that every pole stays stable. The worst misfit is now 0.017 dB and 0.17 deg over the five
corners.

The channel model: I and Q fits in different minima
---------------------------------------------------

Fitted one by one, the I and Q responses of one run, which differ by about 0.02 dB, landed in
different minima of the fit with mirror-image residuals of about +-0.004 dB at 100 MHz. The
model's I/Q ratio then carried an error as large as the IP's whole systematic one. Each channel
is now fitted from the fit of the mean of I and Q, held to it with a small weight so that only
what the data ask for moves, and points above 250 MHz count a fifth as much. The remaining
error of the ratio from 1 to 200 MHz is under 0.01 dB and 0.04 deg at tt. Most of it is coupling
between the channels, which the block runs see with Q a quarter period behind I and which a
model of one channel cannot carry, so the model reads about 3 dB more image rejection than the
IP without mismatch.

The channel model: cost of a run
--------------------------------

The first block deck walked the codes with ``alterparam`` and ``reset``, as the other benches
do, and took 24 CPU seconds. Each reset reloaded the three circuits (the core block, the
followers and the whole IP) at about 1.6 s a code. The pins are now walked with ``alter`` on
their sources, and the deck runs on KLU, which brings a run to 12 to 14 s on a quiet machine.
KLU's operating point differs from Sparse's by about 0.009 dB of gain, the same in both channels
and in the blocks and the IP, which is within the default tolerances.

A decade sweep whose stop is not on its grid is respaced by ngspice to end on the stop, which
moved the 100 MHz point to 106.6 MHz. The block sweep stops at 1 GHz, and the image-rejection
band has its own sweep from 1 to 200 MHz.

Gain trim
---------

A parameter named like a subcircuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim netlist called its strings ``trim_bit0`` to ``trim_bit5``, and
``bench/pins.spice`` set the trim pins from parameters of the same names. Under the
HSPICE-compatible mode that signoff runs ngspice in, every bench then stopped with "Undefined
parameter [trim_bit0]". The strings are now ``trim_string0`` to ``trim_string5``.

Q's phase moves with its trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An off switch has its gate at vdd and its well at the midpoint, so the pfet is in accumulation
and its whole gate capacitance (84 fF for the MSB) hangs from the midpoint to a quiet node.
Together with the well junction, that makes an off string a resistor into a capacitor, whose
admittance has a phase, while an on string is a plain resistor to a virtual ground. Q's phase
therefore moves with its code. Across the source alone (50 ohm a side, no IP), at tt and 100
MHz, it goes from -0.20 to +0.25 degrees against mid-scale over codes 0 to 63, while the gain
moves by +0.27 to -0.25 dB, and the major carry (31 to 32) steps the phase by 0.07 degrees.
The lower bits show it most, because their large resistance sits in front of the same fixed
well and wiring capacitance.

Two changes were tried in the same test: 1 um fingers (Ron/R about 9 %) gave -0.12 to +0.18
degrees, and a 100 kohm resistor in front of each gate gave -0.13 to +0.21 degrees, both with
the same step at the major carry. Neither removes the lower bits' share, so we kept 2 um
fingers and a direct gate. Over a typical correction of 15 codes the trim moves Q's phase by
about 0.1 degree, about 58 dBc on its own. In the samples run, a low Q came with a positive
phase error, so the trim mostly reduced it. The worst trimmed result, 51.3 dBc at ss_hot
(sample 5), is set by the phase error that is left after the trim (0.31 degrees).

The search ends one code low at a balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic keeps a bit only while Q is above I, so the search ends with Q up to one LSB above I.
With no mismatch at tt, Q equals I at mid-scale (130 dBc before trim), the first decision is 0,
and the search ends at code 31 with Q 0.011 dB high (61 dBc). A part that needs no trim can
thus come out a little worse, as ss_cold sample 4 did (66.2 dBc before trim, 60.5 dBc after).
Every trimmed figure stays well above the 50 dBc target, so the logic is left as it is.

The function bench's time step
------------------------------

The function bench is the longest part of CI (about 4 CPU-minutes a run, 30 runs). A maximum
step of 1 ns in place of 0.5 ns halves its time, and at tt it gives the same image rejection
(71.40 against 71.49 dBc) and steps (within 0.002 dB). It moves the output common mode from
0.452 to 0.440 V, though, while the operating point puts it at 0.453 V, so the coarser step is
not converged and the bench keeps 0.5 ns. These three figures are from ``signoff sim
signoff/iqvga.toml function --corner tt --samples 0`` with each step, and an operating-point
deck run the same way, on 2026-12-20.

That offset came from the bias replica's well diode, not from the step (entry "The replica's well
diode stalls the function bench at ff_cold"). With that diode on the noresistor model and the
second gain plan's circuit, a 1 ns step against 0.5 ns (``signoff sim`` of the function bench at
tt, ss_cold, ss_hot and ff_hot, commit 4440ac8 and a scratch copy of its deck) moves the gains and
steps by at most 0.0004 dB, the output common mode by at most 7 uV, the headroom margins by at
most 0.15 mV and the common-mode excursion at the pin edges by at most 0.15 mV. Image rejection
moves by up to 1.5 dB only where it reads above 75 dBc, and the worst nominal figure by 0.02 dB
(73.19 against 73.17 dBc at ss_hot). The bench now steps at 1 ns, which takes about 1.5 instead
of 2.5 CPU-minutes a run.

The channel model: a free pole on the schematic
-----------------------------------------------

The model bench, run on the schematic gain array for the datasheet's schematic column, failed at
three corners. At tt a trial step of the fit took a pole's log-frequency out of range, and
``math.exp`` raised an overflow. At ss_cold, once that was caught, the fit of the +6 and +9 dB
cores put the single pole at 5e25 and 2.5e30 MHz, since the schematic's core is shaped by the
pole pair alone. The fit was good, but the model's node for that pole no longer solved, and the
model's gain read 149 and 228 dB. The fit now evaluates the poles with ``np.exp``, so an
out-of-range step costs infinity and is refused, and it holds every pole and pair frequency at or
below 1 THz. The extracted array's figures did not move (model_agreement 0.004562 dB at tt before
and after), and the schematic then meets the row at every corner (0.0006 to 0.0034 dB).
``tests/test_model.py`` keeps the ss_cold block responses as a case.

Gain trim: range and the phase error at ss_hot
----------------------------------------------

With an LSB of 10 uS at tt, code 000000 raises Q's gain above mid-scale by 3.2 % at tt, but only
by 2.7 % at ss_hot, where the res_high_po strings are 15 % high. The random amplitude error at
ss_hot is 1.03 % (sigma of the I/Q difference over 30 samples, against 0.44 % in the plan), so the
worst of 30 samples (sample 24, -0.26 dB and +0.60 deg before trim) needs 3.1 % of correction. The
search ran into code 0 and left 48.1 dBc. The trim_irr_corners row, with 5 samples at ss_hot, did
not see it; a run of the trim bench with 30 samples at ss_hot did (``signoff sim
signoff/iqvga.toml trim --corner ss_hot --samples 30``, commit 6d811b8).

Every string's conductance and every switch's width were raised by 1.4, so the LSB is 14 uS at tt
and 11.9 uS at ss_hot, code 000000 raises Q's gain by 3.8 % at ss_hot, and mid-scale now costs
0.38 dB of gain in both channels (0.33 to 0.45 dB over the corners). The same 30-sample run
(commit 9f271c3) then finds codes 5 to 8 for sample 24, well inside the range, and trims its
amplitude error to under 0.01 dB. Two samples still end below 50 dBc, 48.9 dBc (sample 24) and
49.4 dBc (sample 27), because 0.41 and 0.36 deg of phase error are left, and an amplitude trim
cannot remove phase. The random phase error at ss_hot is 0.19 deg (sigma), three times the plan's
0.06 deg. It grows with the random amplitude error, as both come from the spread of the core
output's resistance and pole, and we expect the load's output resistance (only 0.8 times R_L/2 at
ss_hot) to be the largest part of it. A longer load that raises r_op would cut both, at the cost
of bandwidth. The 30-sample ss_hot run is ``make trim-record CORNER=ss_hot``, outside CI, and its
result is in the datasheet. The split by block later showed that the CMFB amplifier's offset, not
the load, set both errors (entry "The random I/Q error at ss_hot: the CMFB amplifier, not the
load"). On the second gain plan's circuit, with that amplifier sized for offset, the same record
(commit 4440ac8) leaves every one of the 30 parts at 56.48 dBc or more after trim.

Crossed corners: HD3 at ss_hot with low resistors
-------------------------------------------------

``make crossed`` runs the short benches (irr, ac, hd3, load, cmfb, startup, model and trim, no
mismatch) once at six crossed corners outside CI: ss at -40 C and 1.98 V, ff at 95 C and
1.62 V with low and with high passives, ss at -40 C and at 95 C with low passives, and ff at
-40 C and 1.98 V with high passives (``signoff/crossed/iqvga_crossed.toml``, 2026-12-20). Every
row holds there but one. At ss, 95 C, 1.62 V with low resistors HD3 at the 0 dB code reads
-39.08 dBc against the limit of -40 dBc, with only 46 mV of tail VDS - VDSAT at the signal's
trough. The constant-gm bias raises every current as the resistors fall, the pair sources sit
lower, and the slow hot tails run out of headroom at the 0 dB swing. The next worst crossing is
ff at 95 C and 1.62 V with low passives (-44.78 dBc). A wider tail (lower VDSAT) or a bias that
tracks the resistors less would restore the margin. The second gain plan's circuit was not sized
for this corner, but ``make crossed`` on commit 4f2de90 reads -45.35 dBc there, with 81 mV of
tail VDS - VDSAT at the trough, and every row of the short benches holds at all six crossings.

The second array: strap resistance of the first drawing
-------------------------------------------------------

The second gain plan asks that the straps of each pair source add at most 1 % of R_S4/2 in
series with the degeneration at +12 dB, about 0.53 ohm for 0.51 kohm units. The layout script
solves the strap network with the pair's source strips as sources and every string half as a
load, and the first drawing of the new array, with each channel's pair in one group under the
array and a 3.2 um met5 spine from it to the top channel, gave 1.63 ohm. The spine (0.57 ohm),
the pair's met1 columns and met2 straps (0.5 ohm) and the tracks (0.2 ohm) made most of it. Each
channel's pair is now split into its two rows, one under the array and one over it, drawn upside
down with p and n exchanged, so the two halves share one centroid and feed the array from both
ends. The sources are taken by met3 straps across the middle of each row, the spine is 8 um wide
where it runs alone between a pair half and the array, and the source tracks that feed a quarter
or more of their net's strings are 1.8 um tall. The script now reports 0.47 to 0.50 ohm (``make
layout``, commit 4ddc098). One more string of one unit in S4 would lower the limit to 0.48 ohm,
which these straps would miss.

The second array: capacitance at the pair sources
-------------------------------------------------

The extraction of the first drawing put 330 to 350 fF of wiring on each pair source, as much as
the first array, while the plan's 0.6 pF for each source leaves little beside the devices' own
capacitance. Extractions of the groups alone put about 60 fF of it in the tail group (the drains'
li beside the gate poly, the drain straps and riser) and about 35 fF in each pair half (the
source strips' li and met1 beside the gates and drains). The nineteen resistor heads that meet
each source carry about 25 fF (1.3 fF a head in the one-unit extraction), and the rest lies in
the tracks, stubs and spine. Four changes
took it to 299 to 308 fF: the pair's source straps across the rows on met3 alone, which couple a
quarter as much to the other source's strips under them as met2 did (20 fF less between sp and
sn); the source tracks 2 um apart; stubs 1.4 um wide where they cross other tracks and wide only
where their vias land; and the tails' gates on one poly bar contacted at its two ends instead of a
wire from every gate (vbn coupling from 38 to 25 fF). Wider spacing between all tracks and
taking the centre taps off the tracks were tried and gained less than 7 fF, since the stubs grew
longer. The split pair costs the core outputs, whose met4 lines now run the array's height: 95 fF
on each against 86 to 88 fF on the first array (``signoff extract signoff/gain_array.toml
gain_array``, commit 4ddc098).

The second array: wide metal and crossing stubs
-----------------------------------------------

The 4 um units made each dummy row's met1 tie wider than 3 um, and Magic's met1.3a halo rule
then failed between neighbouring ties over the tap strip; the ties are 2 um now. In the first
drawing a column whose upper head's track lay below its lower head's track drew two stubs over
each other, which LVS saw as dp shorted to dn and cm to vss. Such stubs now share the column side
by side. The tail dummies first hung on the vbn gate bar, and netgen kept them as a device with
its gate on vbn; they are tied to vss with their own contacts, and the bar spans the tail gates
alone.

The error split: a wrapper that moved the mismatch draws
--------------------------------------------------------

``measure/error_split.py`` holds a block's mismatch at zero by calling each of its kit devices
through a one-line wrapper subcircuit that declares ``mismatch_factor=0``, which the kit's device
subcircuits see because ngspice looks parameters up through the calling instances. Its first
wrapper passed the device's sizes on as ``w={w} l={l}``. The check that prints every device's
mismatch parameter in two samples then found the quiet devices at their nominal values, as meant,
but every MOS and resistor after the first wrapped MOS with a draw other than in the run with
every block on, so the other blocks' mismatch was no longer the same sample. A small deck showed
the cause: a MOS subcircuit of the kit that receives its sizes as expressions takes one AGAUSS draw
more, with ``mismatch_factor`` at 0 or at 1 alike, while the resistor does not. The wrapper now
holds the device line with its sizes written out, and each run of the tool repeats the check on
all 1603 mismatch parameters of the IP with the drawn array, in two samples of each configuration.

The random I/Q error at ss_hot: the CMFB amplifier, not the load
-----------------------------------------------------------------

Over 30 samples at ss_hot the random amplitude error of the irr bench is 0.084 to 0.094 dB (sigma)
at every code, three times ff_cold's, and the review put it down to the load's output resistance.
``make error-split CORNER=ss_hot`` (commit b6aa251, the first circuit of d325767 with the array
extracted) keeps the kit's mismatch on in one block at a time with the same seeds. The load and
CMFB cell alone gives 0.084 to 0.092 dB and 0.16 to 0.19 deg, 97 % of the amplitude variance and
94 % of the phase variance. Every other block stays under 0.009 dB: the degeneration 0.004 to
0.008 dB (and 0.044 deg of phase at the 0 dB code), R_L 0.006 dB, the tails 0.003 to 0.005 dB,
the trim DAC 0.002 dB, the pair under 0.002 dB. The blocks' variances add up to 0.96 to 1.00
times the all-on variance in amplitude and 0.90 to 1.01 in phase.

Split further (``python3 -m measure.error_split --corner ss_hot --samples 10 --load-detail --only
load_transistors,cmfb_amplifier,load_bias``, commit 969dcb0) the load transistors' own mismatch
gives only 0.0015 to 0.0019 dB and the load's bias 0.002 dB, while the five-transistor CMFB
amplifier gives 0.087 to 0.095 dB, all of the all-on spread. Its input pair (2 by 1 um, lvt) and
mirror are the smallest matched devices that the signal path depends on, so the two channels' output
common modes move apart, and at ss_hot, where the load has the least room, the gain is likely to
follow the common mode. A low r_op would then be the lever that turns a common-mode offset into
gain rather than the source of the spread. The irr bench prints no common mode, so no committed run
shows that path. Not mended here: the second gain plan sizes the CMFB loop with the longer load, and
it should also hold the amplifier's offset (larger input pair and mirror) and the gain's slope
against the output common mode.

Gain change lifted the output common mode
-----------------------------------------

At each pin edge the pin buffer drove the midpoint switches' gates in about half a nanosecond,
and their gate charge entered the pair sources faster than the common-mode loop could follow.
In the function bench the output common mode rose for about 2 ns at each of the four edges, by
38, 42, 60 and 86 mV at tt, up to 65 mV at ss_hot and up to 107 mV at ff_cold. The second gain
plan's switches, 2.6 times wider, would lift it further.

The pin buffer now drives each gate line from an inverter through 10 kohm of res_high_po into
a 1 pF MIM capacitor, an RC of about 12 ns at tt, so that the charge arrives over tens of
nanoseconds. The MIM carries most of the line's capacitance (the first circuit's switches and
wiring were 0.17 to 0.27 pF a line), so a gate load three times that slows the edge by about 1.3 and
not 3. The driver's on-resistance (0.2 to 0.46 kohm) stays under 5 % of the resistor, so the
edge follows the passives' corners more than the MOS corner. ``bench/pin_edges.spice`` drives
the buffer alone into each line's switches, at the first circuit's width and at three times it, with the
array's extracted wiring (``signoff sim signoff/iqvga.toml pin_edges --corner C``, commit
93ad944):

=========  =========================  =========================  ===========================
Corner     10 to 90 % edges, first    10 to 90 % edges, three    Pin edge to within 1 % of
           circuit's load (ns)        times the load (ns)        the rail, three times (ns)
=========  =========================  =========================  ===========================
tt         24.7 to 27.2               30.4 to 37.3               63.6 to 80.0
ss_cold    29.8 to 32.6               35.8 to 43.1               75.3 to 93.1
ss_hot     32.1 to 34.8               38.6 to 46.1               80.9 to 99.1
ff_cold    18.6 to 20.8               23.4 to 29.6               49.0 to 63.3
ff_hot     20.0 to 22.3               25.2 to 31.6               52.7 to 67.5
=========  =========================  =========================  ===========================

Every edge ends within 0.13 mV of its rail. As the driver switches, its input edge couples
through its own gate-drain capacitance and steps the line the wrong way by at most 0.41 mV
(ss_cold) before the edge proper.

The function bench's post script now prints ``cm_glitch_mv``, the largest excursion of either
channel's output common mode within 100 ns of each pin edge, against its mean over the tone
period before the edge, and the project's row gain_change_cm holds it to 20 mV. The figure
includes the ripple that the common mode carries at twice the tone, 1 to 2.4 mV peak to peak
at the top codes. With the new buffer the worst edge reads 3.96 mV at tt, 6.65 mV at ss_cold,
5.02 mV at ss_hot, 5.52 mV at ff_cold and 4.98 mV at ff_hot, against 85.7 mV at tt, 64.7 mV at
ss_hot and 106.8 mV at ff_cold before (``signoff sim signoff/iqvga.toml function --corner C
--samples 0``, commits d325767 with the new post script, 93ad944 and 02d8b8c; ff_cold with the
replica diode of the next entry changed in a scratch copy). The static figures did not move:
at tt the largest changes are 0.0024 dB of image rejection (at 75 dBc) and 0.015 mV of load
margin. The gate load three times the first circuit's was run only in ``bench/pin_edges.spice``, not in
the whole circuit. The bench now carries the second gain plan's gate load and the switched
poles' pfets, and with the 20 kohm resistor (entry "The second plan: gain change with the wider
switches") its edges are 36 to 70 ns.

The replica's well diode stalls the function bench at ff_cold
-------------------------------------------------------------

With the slow gate edges and the shorter record, the function bench at ff_cold stopped
advancing at the second pin edge (2.4 us). ngspice took steps of 14, 29 and 57 ps in a repeating
pattern and advanced about 0.25 ns a second, and the run was stopped after 9.5 CPU-minutes at
about 2.41 us of its 3.9 us, where a whole run takes 2 to 3 minutes at the other corners. Every
node that alternated from one step to the next sat in the bias cell's vcmref branch: the
replica follower's p-well tap and body nodes, the divider nodes beside the tap, and vcmref,
each by about 1.5 mV peak to peak. The replica's p-well to deep n-well junction is the kit's
regular pw2dn diode, whose series resistance scales with the instance area down to picohms
(entry "Power-up transients stalled ngspice"). It was kept there because that junction never
forward-biases, but the ill-conditioned node also makes the transient's state unreliable. With
that one diode replaced by the noresistor model (area 47.5, pj 29) in a scratch copy, the same
deck ran to 2.47 us in 97 s instead of 364 s, the whole function run at ff_cold took 2.2
minutes, and its five mismatch samples ran in about the same time each (worst common-mode
excursion 5.66 mV, worst image rejection 49.8 dBc).

The same diode leaves the output common mode of a transient several mV away from the operating
point, by an amount that depends on the history of the run. Output common mode of I, code 0000,
no tones in the operating point and the startup bench (``signoff sim`` with a scratch operating
point deck, the startup bench and the function bench, each at its corner):

=========  ==========  =========================  ==========  ===============================
Corner     Diode       Operating point (V)        Startup,    Function bench, code 0000 (V)
                                                  1 us and
                                                  1 ms (V)
=========  ==========  =========================  ==========  ===============================
ss_cold    regular     0.3976                     0.4045,     0.4131
                                                  0.3981
ss_cold    noresistor  0.4066                     0.4066,     not run
                                                  0.4066
ff_cold    regular     0.5056                     not run     0.4931
ff_cold    noresistor  0.5016                     not run     0.5016
=========  ==========  =========================  ==========  ===============================

With the noresistor diode both ramps and the function bench agree with the operating point, so
``netlist/bias.spice`` now uses it for the replica's well, as the followers already did.

The function bench's record
---------------------------

The function bench was 57 % of CI's CPU time. Its outputs settle by 1.4 us after power-up
(ss_cold, 0.4 us after the supply ramp) and within 0.1 us of each pin edge with the slow gate
edges (per-period gains within 0.0001 dB), so the pins now step every 0.5 us from 1.9 us and
the record ends at 3.9 us instead of 7.2 us. The post script skips 1.6 us after power-up and
0.2 us after each edge, which leaves five whole tone periods in every code and the 100 ns
window of the common-mode figure after each edge. The time step stays at 0.5 ns. One run at tt
took 298 CPU-seconds before and 173 after (``time signoff sim signoff/iqvga.toml function
--corner tt --samples 0``, commits d325767 and 02d8b8c, on this machine while other work ran).
Against the same circuit with the 7.2 us record, no figure moved in its sixth digit at tt,
ss_cold and ff_cold (the last with the noresistor diode of the entry above). At ss_hot, against
d325767, the largest changes are 0.0045 dB of image rejection (at 74.8 dBc) and 0.012 mV of
margin.

The README's first command on a fresh clone
-------------------------------------------

``make sim`` on a fresh clone with an empty HOME stopped because build/gds/gain_array.gds was
missing, since the target did not build the layout. With the layout built it ran 4 minutes and
then exited 1 without the table, because signoff exits 1 when a row misses (function_step at
tt) and make stopped before the grep. The target now depends on ``layout``, keeps signoff's
exit status, prints signoff's own lines, then the post script's tables and the rows with
signoff's exit status, and fails only where the bench left no table. The function bench needs
no model, so the target does not build one. On a fresh clone of commit c1f7470 with an empty
HOME, ``make sim`` drew the layout, printed the per-code table and the common-mode table, then
the one row missed (function_step, 3.649 dB at tt), and exited 0 after 2 min 20 s.

Output common mode after the supply ramps
-----------------------------------------

The startup row read only the supply current, most of which the tails and sinks set from vbn
and vbf, so a common-mode loop left railed after a ramp would have passed. The startup bench
now writes each channel's outputs with the current, and the post script prints each channel's
output common mode at the end of the 1 us and of the 1 ms ramp record, which the project's
row startup_cm holds to 0.3 to 0.7 V. It reads 0.4045 and 0.3981 V at ss_cold and 0.4947 and
0.4901 V at ff_hot (``signoff sim signoff/iqvga.toml startup --corner C --samples 0``, commit
bc654d9), the same in I and Q. The two ramps end 5 to 6 mV apart, which the replica's well
diode explains (entry above).

The second plan: the kit's bins for narrow midpoint switches
------------------------------------------------------------

The first netlist of the second plan drew each string's switch as one multi-finger device,
w = 18/k um in 1.5 um fingers. ``sizing/size.py``, whose decks run without ``ng_nomodcheck``,
stopped on the +12 dB segment's k = 3 string (w = 6, nf = 4): BSIM4's parameter check gave "u0 at
current temperature is not positive" for ``nshort_model.16``, the kit's nfet_01v8 bin for L of
0.15 to 0.18 um and W of 5 to 7 um. signoff's own ``.spiceinit`` sets ``ng_nomodcheck``, so the
benches had run that device without a word. A scan of one device at VDS = 50 mV and VGS = 1.3 V
showed the bin at tt and at both ff corners, and other widths of 4 to 7 um with several fingers
far off their neighbours (6.75 um in three fingers gave 0.031 mS/um at tt against 0.89 mS/um at
7.5 um). Single-finger devices of 1 to 3.5 um, as the extraction gives every drawn finger, lie on
a smooth curve at every corner. Each switch is now 12/k copies (``m``) of one 1.5 um finger, so
the schematic simulates the devices that are drawn, and Ron/R is the same in every string (5.5 %
at tt, 3.4 % at ff_cold, 9.2 % at ss_hot).

The second plan: steps over the band with the drawn array
---------------------------------------------------------

The first cut of the second plan, with one pole switched in at the 0 dB code (8 by 8 um MIM at
each core output), held every code within 0.36 dB from 1 to 200 MHz on the schematic. With the
array drawn again the pair sources carry 300 to 310 fF of wiring each and the core outputs 95 fF,
and the ac bench with the extracted array (commit f2226f8) read a rise of 0.55 dB from 10 to
200 MHz at the 0 dB code and 0.17 dB at +3 dB at ss_hot, while the top codes fell by 0.5 dB. The
second step then spanned 2.49 to 2.92 dB over the band, below the step_band row's 2.5 dB. Two
switched capacitors now sit at each core output: 10 by 10 um switched by g1 and 7 by 7 um switched
by g2, so the 0 dB code carries both and the +3 dB code the smaller one. Every code then falls
from 10 to 200 MHz, by 0.12 to 0.52 dB, and the steps stay within 2.77 to 3.19 dB over the band
at every corner (commit 6bcc0e1, ``signoff sim signoff/iqvga.toml ac`` at the five corners).
A third capacitor for the +6 dB code was not needed, since that code falls with the top codes.

The second plan: CMFB margin with the longer load
-------------------------------------------------

With the load at L = 0.75 um and the first circuit's CMFB amplifier (2/1 um inputs, 3.2 pF at its
output) the cmfb bench gave 41.8 to 55.5 degrees of phase margin on the schematic, as the design
review foresaw (G1). A capacitor of 6.3 pF with one 0.51 kohm array unit in series, and a
controlled share of 30 % of the load instead of 40 %, gave 87 to 95 degrees, but the crossover
then sat at 0.53 to 0.61 of the core output's common-mode pole, against the plan's third. The
amplifier's inputs went to 1/2 um, and once the switched poles loaded the core outputs at the low
codes the ratio rose again to 0.42 at ss_cold, so the capacitor is now 8.8 pF. With the amplifier
sized for offset (next entry) ``sizing/size.py`` puts the crossover at 0.29 of that pole at
ss_cold, and the cmfb bench reads 72.4 to 84.4 degrees with the array extracted.

The second plan: the CMFB amplifier's offset
--------------------------------------------

The longer load halved the random amplitude error at ss_hot but left the phase error. The split
on the second plan's circuit (``make error-split CORNER=ss_hot``, commit 83fa0f5, 30 samples) gave
0.035 to 0.046 dB and 0.10 to 0.18 deg in all, and the load and CMFB cell alone as much again.
Split further (``--load-detail``, commit e4e5556) the CMFB amplifier gave 0.027 to 0.036 dB and 0.08
to 0.14 deg, and the load transistors 0.0006 dB. Its offset moves the core output's common mode,
which moves both the gain and the core pole, most at the 0 dB code, where the switched capacitors
put that pole near 310 MHz at ss_hot. The amplifier is now sized for area at nearly the same gm:
inputs of 2/5 um (from 1/2 um) and a mirror of 12/2 um (from 12/0.5 um). The same split (commit
4440ac8) then gives 0.020 to 0.023 dB and 0.037 to 0.066 deg in all, the amplifier 0.016 to 0.019 dB
and 0.030 to 0.055 deg.

The second plan: gain change with the wider switches
----------------------------------------------------

The degeneration's switches of the second plan have 232 fingers of 1.5 um for both channels, and
the switched poles add a pfet on each of g1 and g2. On the 10 kohm gate edge the function bench
read a common-mode excursion of 16.0 mV at ff_hot, at the edge of t4 (commit 0b64bbf), against
the gain_change_cm row's 20 mV. The edge's resistor is now 20 kohm (tau about 24 ns at tt), and
the excursion is 9.5 mV at ff_hot and 5.8 mV at ss_cold (commit e4e5556).

A step down and the switched-pole plates
----------------------------------------

The excursion above is taken at rising pin edges, the only ones the function bench makes. At a
falling edge, most of all at g2 and g1, the output common mode moves by several times as much
and fails the gain_change_cm row. While a pin is high its pole's pfet is off, and the switch-side
plates of its capacitors (pa and na behind xsap and xsan, pb and nb behind xsbp and xsbn) float
wherever the MIM's charge leaves them. When the pfet turns on again, that charge lands on the core outputs. The
planned fix is a weak keeper that holds each plate at vdd while its switch is off, with a bench
that walks the codes down as well as up. Neither is built yet, and the falling edges stand in
``signoff/pending``. No run of the project's own has measured them.
