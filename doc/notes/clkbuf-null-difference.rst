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

Attempt 3
---------

Attempt 2 holds at the nominal point, but every mismatch after the last
limiting stage moves the mean null away from the crossing null, because
stage 3, the final followers and the quad load do not limit fully at
20 GHz. In single ``clockchain`` runs at the typical corner with one device
changed:

=================================================== =====================
Change                                              null difference, %
=================================================== =====================
stage-3 load ``XR3P`` 1 % lower (design review)     -0.166
final follower, 2 mV of offset (design review)      +0.136
one stage-3 device, 10 % more area                  -0.017
``XRCP`` 1 % lower                                  +0.040
=================================================== =====================

The kit's mismatch models give the sigma of one device as follows
(operating-point runs of 60 instances each, typical corner):

=============================================== ==========
Device                                          sigma
=============================================== ==========
rppd w=8u l=1.27u (first cut stage-3 load)      0.45 %
rppd w=32u l=5.08u                              0.12 %
npn13G2 Nx=2 at 2 mA, VBE                       4.9 mV
npn13G2, four Nx=1 in parallel at 2 mA, VBE     2.1 mV
npn13G2 Nx=5 at 5 mA, VBE                       4.4 mV
final follower side (two Nx=6) at 15 mA, VBE    2.9 mV
=============================================== ==========

The npn13G2 sigma at these currents is about twice the thermal-voltage
share of the 10 % area spread, because the series resistances scale with
the area too.

The clock buffer now has:

- stage-3 loads of 64 um by 12 um (0.05 % sigma),
- common-mode split resistors ``XRCP`` and ``XRCN`` of 300 um²,
- stage-2 loads of four times the area,
- five separate Nx=1 instances per stage-3 side instead of one Nx=5.

The first 30-sample run at the typical corner with these changes showed
that the offset of the whole chain was far larger than the trim range. The
crossing null lay at code 34 +/- 28 (one sigma), a duty offset of 3.4 %
sigma, so that 6 of 30 samples fell outside codes 0 to 63, where the fit
extrapolates. The DC operating point of the worst sample (code 123) showed
15 mV between the two stage-1 followers alone. Stages 1 and 2 and the
stage-1 followers are therefore also four separate Nx=1 instances per side
now.

Results
-------

``clockchain`` with ``--samples 30`` at the typical corner, schematic. The
figure is ``null_diff_pct_average``, the null difference averaged over the
three clock offsets, and the 3-sigma is taken about the mean:

============================================ ============ ============
Figure                                       first run    final cell
============================================ ============ ============
null difference, mean, %                     -0.13        -0.09
null difference, sigma, %                    0.30         0.31
null difference, 3 sigma about the mean, %   0.91         0.94
crossing null, sigma, codes                  28           9.6
duty offset of the chain, sigma, %           3.4          1.05
samples with the null outside 0 to 63        6            0
============================================ ============ ============

Splitting stages 1 and 2 cut the chain's offset to a third, so every sample
now nulls inside the trim range. Note that 3 sigma of that offset (3.2 % of
duty) plus a 15 mV clock offset (1.6 %) still exceeds the trim range of
3.2 to 3.8 %. The split also lowered the duty step by about 6 %.

The null difference did not shrink. The testbench now prints
``follower_offset_mv``, the mean drop across the final followers in the
``core`` cell (``XQEP1``, ``XQEP2`` against ``XQEN1``, ``XQEN2``) at code 32.
Over the same 30 samples it has a sigma of 5.6 mV, and the null difference
follows it at 0.051 % per mV (correlation 0.92). The followers therefore
give a sigma of 0.29 % (3 sigma 0.86 %) on their own. Their 15 mA sinks
are in the clock buffer, but by estimate their mismatch adds only about
0.2 mV. What is left after
removing them has a sigma of 0.13 % (3 sigma 0.38 %). It is not
attributed, and the clock-buffer parts sized above add up to about 0.05 %
at 3 sigma by the single-device sensitivities. Neither the final followers
nor the quad belong to the clock buffer, so the 3-sigma null difference
stays far over 0.1 % until the ``core`` followers are built from more
separate instances.

Attempt 4
---------

The core's final followers are now twelve separate Nx=1 instances per side,
and the trim moved to the input of stage 3 with a linear stage 2 (see the
note on the trim injection point), where the clock offset and every offset
ahead of stage 3 share the trim's ratio of mean to crossing duty. The
``clocknull`` testbench prints the null difference of each mismatch sample at
+15 mV and -15 mV. Over 30 samples at the typical corner (schematic) its mean
is +0.023 % and +0.010 % and its sigma 0.148 % and 0.146 %, 0.44 % at 3 sigma.
It still follows the followers' offset (0.043 % per mV, correlation 0.88), so
the remaining fix is in the ``core`` cell.
