Detector null against crossing null
===================================

What was seen
-------------

In the ``clockchain`` testbench at the typical corner, the trim code that
nulls the mean of ``clk_selp - clk_seln`` differs from the code that nulls the
zero-crossing duty by about 1.5 codes at a clock offset of +15 mV and of
-15 mV. This is 0.18 % and -0.17 % of duty, against the 0.05 % that the duty
budget gives this term. At zero offset the two nulls agree within 0.001 %.

Cause
-----

Stage 3 does not switch fully at 20 GHz, so part of the trim offset and of the
input offset reaches the selector clock as DC rather than as a shift of the
crossings. The detector averages that DC with the duty.

Fix
---

Attempt 1 (the first cut) carries no fix. More stage-3 gain (a larger load
with the common-mode control rescaled) or a faster stage 2 should make stage 3
switch harder. This is still open.

At the other corners the difference is 0.10 % and -0.15 % (slow) and 0.22 %
and -0.21 % (fast). The fast-corner run also shows a base-collector forward
bias of 0.50 V in the clock buffer, over the 0.4 V limit. Which device sets it
was not traced in Attempt 1. It is traced in the note on the clock buffer
junction limits.

Attempt 2 traced the difference to where the trim is added. Stages 1 and 2
limit the 0.6 Vppd input, so a clock offset reaches the stage-2 loads as a
change of waveform shape and only partly as DC, while the trim current adds
pure DC there. Stage 3, the final followers and the quad load do not limit
fully at 20 GHz, and they weigh the two kinds of offset differently in the
mean. In short runs at the typical corner, 100 ohm of emitter degeneration
in stage 1 alone halved the difference (0.16 % to 0.08 % at +15 mV), and
degenerating stage 2 as well reversed its sign
(-0.10 % to -0.14 %). Stage-3 speed, the final followers and the quad load
were not varied one by one, because the fix below removes the mechanism
whatever they do.

The fix adds the trim where the clock is still linear. Stage 1 now carries
100 ohm of rppd degeneration per side, so its output is the clock plus a DC
offset, and the trim current enters a 44 ohm tap at the top of each 100 ohm
stage-1 load (ports ``trimp`` and ``trimn``). The trim then cancels the
offset on the same waveform, and everything after the tap is an odd-symmetric
chain, whose mean and crossing duty both vanish together. The low-impedance
tap also hides the DAC's output capacitance from the stage-1 collectors.

Note that the architecture places the summing nodes at the stage-2 loads
(section Trim). This fix moves them to stage 1, so it needs a design review
of its own.

The ``clockchain`` testbench now fits the nulls over codes 40, 48 and 56 at
+15 mV and 8, 16 and 24 at -15 mV, which lie around the nulls, so thermal
memory of the npn13G2 self-heating (about 5 ns) between 600 ps windows moves
the fit less.

Results
-------

One ``clockchain`` run per corner, schematic, difference between the mean
null and the crossing null in % of duty:

========== =============== =============== ===============
Offset     typical         slow            fast
========== =============== =============== ===============
+15 mV     0.18 -> 0.002   0.10 -> 0.002   0.22 -> 0.001
-15 mV     -0.17 -> 0.000  -0.15 -> 0.000  -0.21 -> 0.001
========== =============== =============== ===============

The figures before the arrow are from Attempt 1 and its testbench, the others
from Attempt 2. By design the clock buffer draws about 4 mA less than
before: the stage-2 followers (6 mA) were removed for the junction limits,
and the faster bias line adds 2 mA. The supply current was not measured on
its own.
