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
  collapses. The follower's well junction is therefore held at its reverse-bias capacitance
  (80 fF, from the kit's model at 1.35 V) until the layout's extraction replaces it. The replica
  in the bias keeps the kit diode, which never forward biases there.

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

I/Q coupling in the drawn gain array
------------------------------------

The extracted array couples the I and Q channels through about 1.6 pF of wiring capacitance in
all, the largest parts between the tail nodes (137 fF between the two sp nodes, 163 fF between the two
sn nodes, 72 and 90 fF across), then between the drains and the S0 midpoints. With the
channels in quadrature the coupled signal does not cancel, and it is largest at the low-gain
codes, where the sources swing most. At tt without mismatch, code 0 of the extracted array has
0.34 dB and 0.66 degrees of I/Q error at 20 MHz (33.8 dBc, the same in the function bench's
transient and in AC), and 0.48 dB and 6.8 degrees at 100 MHz (23.7 dBc). The irr bench drove
both channels in phase, where the coupling cancels, and read 46.8 dBc at worst. It now drives Q
90 degrees behind I, as the function bench's tones are. Drawing the channels' wiring apart is still
open, an item of ``signoff/pending``.
