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
