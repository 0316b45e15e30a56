Trim DAC at the slow and fast corners
=====================================

What was seen
-------------

The ``clockchain`` testbench was run once at each of the slow and fast
corners after the settling fix. Two figures miss:

- At the fast corner the trim range is +2.85 % and -2.75 % of duty, below the
  3 % that must hold at every corner (4.6 % and 4.4 % at the slow corner,
  3.6 % and 3.7 % at the typical corner).
- At the slow corner the ``bias`` pin of the DAC reaches 1.57 V, over the
  1.5 V that the bias source needs for compliance.

Cause
-----

The range follows the stage-2 swing at 20 GHz, which is largest at the slow
corner and smallest at the fast corner. The pin carries the cascode replica
over the unit diode, and both gate voltages are highest at the slow corner.

Fix
---

Attempt 1 (the first cut) carries no fix. A unit current about 10 % higher
gives the fast corner its 3 %, and a wider cascode replica lowers the pin.
Both are still open.

Attempt 2 came with the move of the trim summing point to stage 1 (see the
note on the null difference). The duty per code is now the ratio of the DAC
unit to the stage-1 tail, both mirrored from the bias cell, times a 44 ohm
tap over the degenerated stage-1 gain, so it spreads less over the corners.
The tap was set so that the fast corner keeps about 8 % of margin.

The pin is the hv cascode replica stacked on the lv reference diode, and the
hv device carries body effect, so widening it alone helped little (1.54 V to
1.45 V in an operating-point run at the slow corner with the replica at 20 um
and 100 um). Attempt 2 widens the replica to 60 um and makes the reference
diode twelve units instead of eight, which lowers ``nref`` and gives
8.3 uA per unit. The tap resistor absorbs the lower unit current.

Results
-------

One ``clockchain`` run per corner, schematic:

======================== ======= ================ ================ ================
Figure                   limit   typical          slow             fast
======================== ======= ================ ================ ================
trim range up, %         3.0     3.64 -> 3.87     4.61 -> 4.46     2.85 -> 3.31
trim range down, %       3.0     3.72 -> 3.82     4.38 -> 4.49     2.75 -> 3.25
trim step, %                     0.117 -> 0.122   0.143 -> 0.142   0.089 -> 0.104
``bias`` pin, worst, V   1.5     1.43 -> 1.30     1.57 -> 1.45     1.28 -> 1.13
======================== ======= ================ ================ ================

The figures before the arrow are from Attempt 1 and its testbench. The new
testbench visits codes 0, 16, 48 and 63 in that order, so code 63 follows
code 48 instead of code 0 and the thermal memory of the buffer pulls the
range figure less.

Attempt 3
---------

Half a trim step is left after the search, and the duty budget gives it
0.07 %. With the 44 ohm tap the step at the slow corner was 0.146 % (half
a step 0.073 %), while the fast corner needs at least 3 % of range over the
31 codes below the reset code. The step is the tap's DC over the slope of
the clock at the crossing, and the chain's bandwidth shrinks the clock at
20 GHz most at the slow corner, so the step spread 1.39 to 1 between the
slow and the fast corner with an rppd tap. That leaves a window of about
3 % for the tap value.

The ``clockchain`` testbench now loads the final clock with a copy of the
detector's two-pole filter instead of a 2.6 kohm stand-in, because the
150 ohm first section shrinks the clock and raises the step by about 2 %.
Note that the design review quoted 0.146 % (typical) and 0.164 to 0.167 %
(slow) for the step. This testbench reads about 15 % less, and the source
of the difference was not found.

An rppd tap of 41 ohm gave 0.141 % at the slow corner and one of 38 ohm
gave a range of 2.88 % at the fast corner, both short of their line. The
taps are now rsil, 40 ohm, over 60 ohm of rppd. The rsil temperature
coefficient (+3100 ppm/K) raises the trim gain at 85 C and lowers it at
-5 C, so the step spreads only 1.20 to 1 in the final cell.

One ``clockchain`` run per corner, schematic:

======================== ======= ================ ================ ================
Figure                   limit   typical          slow             fast
======================== ======= ================ ================ ================
trim range up, %         3.0     3.95 -> 3.42     4.56 -> 3.77     3.31 -> 3.19
trim range down, %       3.0     3.90 -> 3.41     4.60 -> 3.82     3.25 -> 3.15
trim step, %                     0.125 -> 0.108   0.146 -> 0.120   0.104 -> 0.101
half step, %             0.07    0.062 -> 0.054   0.073 -> 0.060   0.052 -> 0.050
trim settling, ps                450              450              450
======================== ======= ================ ================ ================

The figures before the arrow are the Attempt 2 cell with the detector
filter load (the fast ones with the earlier 2.6 kohm load), the others the
final cell of this round, which also carries the junction and mismatch
changes of the clock buffer. Its split stage-1 devices load the stage-1
outputs more and lower the step by about 6 %.

Attempt 4
---------

The trim now enters the stage-2 loads of the clock buffer (see the note on
the trim injection point), where one code is worth less duty than at the
stage-1 taps, so the unit current rises from 8.3 to 12.5 uA. Eight units in
the reference diode instead of twelve gave 12.5 uA, but the ``bias`` pin then
reached 1.4995 V at the slow corner (``clockchain``, schematic), at the 1.5 V
that the bias source needs. Every unit source and the reference diode are
now 1.5 um wide per unit instead of 1 um, so the reference runs at its
earlier current density and the pin stays at 1.45 V.

One ``clockchain`` run per corner, schematic, final cell:

======================== ======= ======= ======= =======
Figure                   limit   typical slow    fast
======================== ======= ======= ======= =======
trim range up, %         3.0     3.38    3.67    3.21
trim range down, %       3.0     3.54    3.96    3.32
trim step, %                     0.110   0.121   0.104
half step, %             0.07    0.055   0.061   0.052
``bias`` pin, worst, V   1.5     1.29    1.45    1.12
trim settling, ps                500     500     500
======================== ======= ======= ======= =======
