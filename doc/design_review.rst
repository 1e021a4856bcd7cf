Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete failing cases through it by hand. A second review of the plan added one case on the
start-up figure (S1 below). A later review of the drawn gain array and the gain trim added T1 to
T5, and a review of the built circuit and of the second gain plan added F1 to F8 and G1 to G4.
The table keeps each finding, the fix that went into the design, and the test or run that
covers it, with its result. Results are from ``signoff run signoff/iqvga.toml`` (as named in
each row, with the gain array extracted unless the row says schematic), from ``sizing/size.py``,
``sizing/follower_ac.py`` and ``sizing/trim_switch.py``, from ``signoff sim`` of single benches,
and from ``pytest``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A plain nfet_01v8 pair at 1.05 V input leaves the tails in triode at ss_cold with the 0 dB
       swing (HD3 -27 to -39 dBc, first step near 2 dB).
     - high
     - Pair is nfet_01v8_lvt, 260/0.35 um, sources at 0.38 V at tt. Tails nfet_01v8, 375/0.75
       um in 40 fingers (the second gain plan; first 500/1 um), mirrored from a vbn diode of
       the same L.
     - hd3 at every corner: worst -46.39 dBc (ss_cold, +12 dB code). Least tail VDS - VDSAT over
       the cycle 0.170 V at ss_cold and 0.138 V at ff_hot. First step (0 to +3 dB) at 100 MHz
       2.99 dB at ss_cold and 2.94 dB at ff_hot, and 2.77 to 3.20 dB for every step over 1 to
       200 MHz (step_band). ``signoff run signoff/iqvga.toml`` in CI, commit 4f2de90.
   * - R2
     - An output common mode set by I*R follows the constant-gm current out of the 0.3 to 0.7 V
       window.
     - high
     - vcmref = vdd/4 from a res_high_po divider plus the VGS of a body-tied lvt replica at the
       followers' density. The replica current is taken back out of the tap.
     - output_cm at every corner: 0.412 V (ss_hot) to 0.505 V (ff_cold). Least load VSD in the
       function bench 0.418 V (ss_cold), least sink VDS 0.298 V (ss_cold), without mismatch
       (0.397 V and 0.273 V over the five samples a corner). CI run of commit 4f2de90.
   * - R3
     - A pfet_01v8 load needs its gate below the OTA's tail node at ss_hot, so the OTA rails.
     - high
     - Load pair and OTA mirror are pfet_01v8_lvt.
     - cmfb at every corner: phase margin 72.5 to 84.6 degrees, DC loop gain 49.2 dB (ff_hot)
       to 53.7 dB (ss_cold), OTA output device VDS - VDSAT at least 0.270 V (ss_cold). CI run
       of commit 4f2de90.
   * - R4
     - A follower with its body at vss cannot reach a gain of 0.85 into 1 kohm.
     - medium
     - Followers are lvt devices in their own p-well with the body tied to the source.
     - ``sizing/follower_ac.py``: A_f 0.88 to 0.90 body-tied against 0.78 to 0.80 with the
       body at vss. gain row reported at every code and corner (-0.92 to +12.08 dB, CI run of
       commit 4f2de90).
   * - R5
     - The tail's impedance sits across each half of the degeneration and moves the first step
       by up to 0.5 dB at ff_hot.
     - medium
     - Z_t is a term of the gain plan in ``sizing/size.py``, which prints it per corner.
     - ac step_db at every corner: first step 2.94 (ff_hot) to 3.01 dB (ff_cold), CI run of
       commit 4f2de90. ``sizing/size.py`` gives the tail's r_o 11.6 to 20.0 times R_S0/2 and
       carries its drain capacitance in C_s (G2, G3).
   * - R6
     - Segments solved without body effect and load output resistance give steps up to
       3.3 dB and lose gain.
     - medium
     - ``sizing/size.py`` solves the segments with A_f, r_op, n, Ron, Z_t and the pair's own
       output resistance, on a 0.25-unit grid.
     - ac step_db, every step at every corner: 2.88 to 3.19 dB (CI run of commit 4f2de90).
       ``sizing/size.py`` solves the segments at 10 MHz, and its expression gives the steps
       within 0.03 dB of its ngspice channel at 10 MHz at every corner. r_op is 6.7 to 9.9
       times R_L/2 in the second gain plan (F2).
   * - R7
     - The bias settles before the 1 ms ramp ends, so a settle time after the ramp comes out
       negative or void.
     - medium
     - settle_us is the time after the ramp's end at which the current last leaves +-5 % of
       its reference, and 0 where it settled before.
     - ``tests/test_startup.py`` (0 before the ramp's end, 3 us after it, missing trace fails).
       startup at every corner: at most 0.58 us (ss_hot), CI run of commit 4f2de90.
   * - R8
     - Counting two res_high_po heads makes the bias resistor 16 % low and raises the power.
     - low
     - One head per resistor in ``sizing/res_unit.py``.
     - ``sizing/res_unit.py``: formula and ngspice agree to 0.000 % at all five corners.
       power at tt 14.15 mW (CI run of commit 4f2de90).
   * - R9
     - The image-rejection budget came to 38.9 dBc, not its stated 40 dBc.
     - low
     - Gain-setting resistors of more units (R_L halves of 16 units, degeneration 12 to 68
       units per half).
     - irr, 30 samples at every corner: worst 50.05 dBc (ss_hot, sample 2), CI run of commit
       4f2de90. The random part is split by block in the datasheet's budget section.
   * - R10
     - CI time holds only if each bench loads the models once.
     - low
     - Every bench walks the five codes inside one ngspice run.
     - ``.ci/run`` on a clean clone of commit 4f2de90 with an empty HOME (pytest, the model,
       the layout, then ``signoff run`` of both configurations with their planted faults) took
       21 min 16 s on 8 cores and 147 CPU-minutes. The function bench walks its codes in one
       transient, and the irr bench with ``alter`` on the pin sources, not ``reset``.
   * - S1
     - A start-up that fails on the 1 ms ramp leaves the bias near zero current, which then
       settles to its own wrong final value and prints about 0 us.
     - high
     - The bench solves a separate operating point, which must conduct (at least 1 mA of
       supply current), and settles against it. The current at the end of each ramp must be
       within 5 % of it, or the measurement fails.
     - ``tests/test_startup.py`` and ``tests/test_post_scripts.py`` (a dead bias prints the
       whole record after the ramp, which fails the row, and a reference below the floor fails
       the run). The planted fault ``no_startup_injector`` removes the injector, and the
       startup row then fails at ss_cold with 20 us. startup at every corner as above.
   * - T1
     - An nfet_01v8 trim switch at the 1.05 V input common mode has VSB = 1.05 V and a threshold
       of 0.90 V (tt) to 1.00 V (ss_cold). It is barely on at tt, where the six bits span 0.2 %
       instead of 6 %, and off at both slow corners.
     - high
     - Each trim switch is a pfet_01v8_lvt in its own n-well tied to the midpoint, on with its
       gate at 0 V (VSG = 1.05 V with no body effect).
     - ``sizing/trim_switch.py`` at the midpoint's bias (1.05 V, gate at 0 V, well on the
       midpoint), commit 9f271c3: Ron/R is 4.4 to 4.9 % at tt, 4.6 to 5.3 % at ss_cold and at
       most 5.3 % over the five corners, and the least step between codes is 0.93 LSB
       (ss_cold). The trim search at ss_cold in ``signoff run signoff/iqvga.toml`` (commit
       9f271c3, 5 samples) takes the worst sample from 46.0 to 54.0 dBc.
   * - T2
     - Each gain step has its own degeneration units, so one trim code for every step leaves
       about 47 to 50 dBc at the worst sample.
     - medium
     - trim_sar keeps one code per gain step, selected by the gain pins, and each step is
       calibrated on its own.
     - The trim search bench prints the image rejection of every step at its own code. At tt
       over 30 samples (``signoff run signoff/iqvga.toml``, commit 9f271c3) the worst is
       52.9 dBc after trim against 42.1 dBc before, and the codes of one part differ by up to
       2 between steps (sample 27: 23, 24, 24, 24, 25, and no sample more than 2). Over 30 samples at ss_hot (``make
       trim-record CORNER=ss_hot``) two samples stay at 48.9 and 49.4 dBc, limited by phase
       error, and stand in ``signoff/pending``.
   * - T3
     - The extraction is capacitance only, so strap resistance never reaches a row. At +12 dB,
       1.4 ohm of I-Q difference in one degeneration half spends the whole 0.05 dB systematic
       budget, and 10 to 20 ohm common to both halves lowers the top step by 0.1 to 0.2 dB.
     - medium
     - Every string has its own switch at its midpoint, so no midpoint strap leaves its column.
       The sp and sn straps of Q are the mirror images of I's, the pair and tail groups
       included. The layout script prints the I-Q difference of each source strap from its
       drawn squares and cuts, and, for the second gain plan's array, the effective series
       resistance of each source, from a solution of its strap network with the strings as
       loads, which must stay under 1 % of R_S4/2.
     - The layout script's strap report (``make layout``): the sp and sn straps of I and Q,
       tracks, buses and bars with their cuts, differ by 0.0000 ohm, since Q's wiring is the
       mirror image of I's. The top step (+9 to +12 dB) with the array extracted is 2.86 dB
       (ss_cold) to 2.95 dB (ff_cold) in the ac bench, and irr_systematic (at least 49 dBc, no
       mismatch) is 57.5 dBc at worst (ss_cold), both from ``signoff run signoff/iqvga.toml`` on
       2026-12-20. The extraction carries no resistance, so the common strap resistance does
       not show in these figures. The report sums the squares of every strap of a net (291 ohm
       for sp), which bounds it from above; the effective series resistance of each half
       was not computed for that array. For the second gain plan's array (commit 4ddc098) the
       shared source straps differ by 0.040 ohm between I and Q, and the effective series
       resistance is 0.47 to 0.50 ohm against a limit of 0.53 ohm, with 0.0024 ohm at most
       between I and Q. The rows have not been run on that array.
   * - T4
     - A shunt across the IP's pins scales the pin voltage and the output alike, so a figure
       divided by the pin voltage is the same for every trim code.
     - medium
     - irr, ac, load and hd3, and the function bench's post script, divide by the source
       voltage behind the 50 ohm resistors (sip - sin in ``bench/rig.spice``).
     - The benches as changed, each run against the pin-referred version with ``signoff sim
       signoff/iqvga.toml BENCH`` at tt and ss_hot on 2026-12-20. Gain at 100 MHz moved by
       0.015 dB at most (+12 dB at ss_hot, 11.163 to 11.148 dB), steps by 0.007 dB at most,
       and the irr samples (3 per corner) by 0.13 dB at most. The bandwidth at +12 dB fell
       from 499 to 480 MHz at tt and from 402 to 391 MHz at ss_hot, because it now includes
       the 50 ohm sources against the input capacitance. ``tests/test_trim_shunt.py`` puts
       10 kohm (7.2 LSBs of the present DAC) across Q's inputs and runs the trim search at tt
       with no mismatch: Q's code at 0 dB falls from 31 to 24 (commit 9f271c3).
   * - T5
     - A trim search that sweeps all 64 codes at each of five steps is 320 AC points a run, 2.7
       to 4 CPU-hours over 150 runs.
     - low
     - The trim search bench applies the logic's decisions in turn, about six trial points a
       step and 35 a run, in one ngspice process per run.
     - The trim search bench takes 35 AC points and about 51 CPU-seconds a run in the whole
       sign-off run of commit 9f271c3, so its 50 runs (30 at tt, 5 at each other corner) add
       about 42 CPU-minutes to CI. The whole sign-off run used 245 CPU-minutes, of which the
       function bench's 30 transients took 137.
   * - F1
     - Steps and flatness hold only near 100 MHz: with the first circuit's array extracted the
       0 dB code rises 2.0 to 4.1 dB from 1 to 200 MHz and the first step spans 1.1 to 3.7 dB.
     - high
     - The second gain plan: 0.51 kohm units, T from about 7 at 0 dB to 1 at +12 dB, the
       segments solved at 10 MHz (``sizing/size.py``), and two MIM capacitors at each core
       output switched in at the 0 dB and +3 dB codes, so that every code falls alike toward
       200 MHz.
     - The ac bench's band figures held by the project's rows step_band (2.5 to 3.5 dB) and
       flatness (at most 1.0 dB): every step 2.772 (ss_cold) to 3.199 dB from 1 to 200 MHz,
       every code flat within 0.107 to 0.517 dB (ss_hot, +12 dB). function_step at 20 MHz
       2.887 to 3.172 dB, off the open items. ``signoff run signoff/iqvga.toml`` in CI, commit
       4f2de90.
   * - F2
     - The load's r_op is about R_L/2, and untrimmed image rejection stands 0.9 dB inside its
       row at ss_hot (35.91 dBc).
     - high
     - r_op at least 4 R_L/2 (load at L = 0.75 um: 6.7 to 9.9 times R_L/2 by
       ``sizing/size.py``). The split by block (``make error-split``) showed that the CMFB
       amplifier's offset, not the load's own mismatch, made the error, so the amplifier is now
       sized for area (inputs 2/5 um, mirror 12/2 um).
     - irr over 30 samples at every corner: worst 50.05 dBc (ss_hot, sample 2), and the
       project's row irr_margin (at least 38 dBc) is met by 12.0 dB. The split at ss_hot, sigma
       of amplitude and phase with every block's mismatch on: 0.084 to 0.094 dB and 0.164 to
       0.207 deg before, 0.020 to 0.023 dB and 0.037 to 0.066 deg after. CI run of commit
       4f2de90 and ``make error-split CORNER=ss_hot`` at commits d325767 (before) and 4f2de90
       (after).
   * - F3
     - trim_sar registers trim[5:0], which takes the selected step's code only on a clock edge.
       A transmitter that stops the calibration clock and then changes the gain keeps the last
       step's code on Q (47 to 50 dBc by the budget).
     - medium
     - trim is combinational: mid-scale while rst_n is low, the trial code during a search, and
       otherwise the stored code of the step that the pins select.
     - The logic bench stops the clock and walks the pins through every step: 406 checks, 0
       failures (the registered RTL fails 13 of them). The reset test counts 0 unknown outputs,
       and 24 on a copy without the reset term. The stock flow gives 0 violations, 6.014 ns of
       setup slack (slow) and 0.212 ns of hold slack (fast). ``signoff sim
       signoff/iqvga.toml trim_logic``, ``trim_reset`` and ``trim_flow`` at commit ccce78b.
   * - F4
     - At each pin edge the midpoint switches' gate charge lifts the output common mode by 38
       to 85 mV for about 2 ns (tt), up to 107 mV at ff_cold.
     - medium
     - The pin buffer drives each gate line through 20 kohm of res_high_po into a 1 pF MIM
       capacitor: 10 to 90 % edges of 36 to 70 ns with the present gate load, and up to 99 ns
       with three times it, every corner (``bench/pin_edges.spice``). The first value, 10 kohm, left
       16.0 mV at ff_hot with the second plan's wider switches (design notes).
     - The function bench's cm_glitch_mv, held to 20 mV by the project's row gain_change_cm:
       6.64 to 10.99 mV (ss_hot) over the five corners without mismatch,
       CI run of commit 4f2de90. On the first circuit, with 10 kohm, it read 3.96 mV at tt,
       6.65 mV at ss_cold, 5.02 mV at ss_hot and 4.98 mV at ff_hot (commits 02d8b8c and
       93ad944). The bench makes rising pin edges only (steps up). A falling edge (a step down)
       fails the row, because the switched-pole capacitors' plates float while their pin is
       high. It stands in ``signoff/pending`` with no bench yet.
   * - F5
     - ``make sim`` on a fresh clone with an empty HOME stops for the missing layout, and
       after it exits 1 on the missed function_step row before its table prints.
     - medium
     - The target builds the layout, prints signoff's lines and the post script's tables
       whatever the rows, then the rows missed, and fails only where no table was left.
     - ``git clone /work/wt_repairs /tmp/fresh_repairs && cd /tmp/fresh_repairs &&
       HOME=$(mktemp -d) make sim`` at commit c1f7470 drew the layout, printed the tables and
       then the missed row (function_step, 3.649 dB at tt), and exited 0 after 2 min 20 s.
   * - F6
     - The startup row reads only the supply current, so a common-mode loop left railed after
       a ramp would pass.
     - low
     - The startup bench prints each channel's output common mode at the end of both ramp
       records, held to 0.3 to 0.7 V by the project's row startup_cm.
     - 0.412 V (ss_hot) to 0.505 V (ff_cold) after the 1 us and the 1 ms ramp at every corner,
       CI run of commit 4f2de90. On the first circuit the two ramps differed by 6 mV at
       ss_cold, which the replica's well diode caused (design notes).
       ``tests/test_post_scripts.py`` checks the figure on known records.
   * - F7
     - Non-thermometer codes get the trim code stored for the step with as many pins high (t1
       and t3 high get step 2's code, calibrated on S0, S1 and S2).
     - low
     - Only the five thermometer codes are calibrated, and the datasheet's port notes say
       which code the others get.
     - ``doc/datasheet.rst``, section Ports, and the README's gain trim section.
   * - F8
     - The kit's res_high_po model has its voltage-coefficient terms commented out, so the hd3
       row sees only the transistors.
     - low
     - The datasheet states it beside the HD3 row with a bound: a unit of the degeneration or
       of R_L carries at most 35 mV peak at 0.5 Vppd out, so a quadratic coefficient of
       1 %/V^2 would add an HD3 of at most -100 dBc.
     - ``doc/datasheet.rst``, section Characteristics, from the hd3 bench's levels.
   * - G1
     - The longer load takes the CMFB margin below 60 degrees at ss_cold (45 to 59 degrees by
       estimate).
     - high
     - The loop is sized with the load: 8.8 pF with one 0.51 kohm unit in series at the
       amplifier's output, and an amplifier of lower gm, so the crossover sits at most a third
       of the core output's common-mode pole at ss_cold, counting the switched capacitors.
     - The first cut measured 41.8 to 55.5 degrees on the schematic (design notes). Now cmfb at
       every corner: 72.5 (ff_cold) to 84.6 degrees, DC loop gain 49.2 to 53.7 dB, and the OTA
       output device's VDS - VDSAT at least 0.270 V (ss_cold), CI run of commit 4f2de90.
       ``sizing/size.py`` puts the crossover at 0.29 of the common-mode pole at ss_cold (0.11
       to 0.31 over the corners).
   * - G2
     - 0.5 pF of source capacitance does not close at 2.6 times the first circuit's degeneration
       conductance, and the 0 dB code would rise 0.77 dB at 200 MHz.
     - medium
     - ``sizing/size.py`` counts C_s part by part at every code. Units of 0.51 kohm, Ron/R
       near 5 %, and the code-switched poles where a code still rose.
     - C_s at the 0 dB code is 0.80 to 0.95 pF, above the plan's 0.6 pF: tails 209 to 249 fF,
       pair source 104 to 149 fF, off switches 108 to 135 fF, off poly 73 to 107 fF, and
       306 fF of drawn wiring. With both switched poles no code rises from 10 to 200 MHz in the
       ngspice channel of ``sizing/size.py`` (-0.13 to -0.48 dB), and the flatness and
       step_band rows are met (F1). The 0.6 pF target stays in ``signoff/pending``.
   * - G3
     - Tails at L = 0.5 um fall below 10 times R_S0/2 at ff_hot.
     - medium
     - Tails at L = 0.75 um, 375 um, with the vbn diode at the same L.
     - ``sizing/size.py``: tail r_o 11.6 (ff_hot) to 20.0 (ss_cold) times R_S0/2. The tail's
       VDSAT is 171 mV at ff_hot against the plan's 150 mV (the tables give 166 to 173 mV at
       the same W/L for L of 0.5 to 1 um), so that target stays in ``signoff/pending``. The
       least tail VDS - VDSAT over the 0 dB cycle is 0.138 V at ff_hot (hd3 bench).
   * - G4
     - A 700 MHz core pole at every corner contradicts R_out and C_out at ss_hot.
     - low
     - The target is 600 MHz at +12 dB.
     - ``sizing/size.py``: the core output pole at +12 dB is 604 (ss_hot) to 918 MHz (ff_cold),
       with 336 to 381 fF on each output. The bandwidth row reads 533.2 MHz at ss_hot.
