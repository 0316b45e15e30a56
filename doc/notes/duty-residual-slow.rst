Trimmed duty residual at the slow corner
========================================

What was seen
-------------

The sign-off run of the extracted core left a trimmed duty error of +0.149, +0.259 and +0.343% at
clock offsets of 0, +15 and -15 mV at the slow corner (``image``), against at most 0.223% at the
typical corner and 0.162% at the fast corner. All three slow-corner errors have the same sign, so
the search ends on one side of the crossing null whatever the offset. In the typical-corner run at
-15 mV the search stepped from code 20 (-0.027% of duty) to code 21 (-0.213%), one code past the
null, and the code steps there measured 0.118 and 0.186% of duty.

Cause
-----

The comparator fires on the falling edge of ``cal_clk`` and the logic samples ``cmp`` on the next
rising edge, 0.8 ns later. At the slow corner the StrongARM needs about 0.65 ns to bring half a trim
step to its output inverter (``detector``, sample 1, slow, after the reset PMOS were widened against
the stuck decisions described in the note on the StrongARM), and the inverters, the NAND latch and
the buffer add about 0.15 ns. A decision that is not made in time leaves the latch holding the one
before, so near the null the search acts on stale decisions. The typical-corner error at -15 mV
and the uneven code steps there were not traced further.

Fix
---

Attempt 1 is the design as run, and it carries no fix. The locked goal on the residual plus the
detector's 3-sigma offset still holds (0.343% plus 0.254%, 0.597%), but the project goal that adds
the null difference over mismatch does not. A faster comparator at the slow corner (less load on
its outputs, a latch with more overdrive at 1.14 V) or sampling ``cmp`` later in the cycle is the
next attempt.

Attempt 2 made the comparator faster at the slow corner (see the note on the StrongARM comparator,
Attempts 9 to 12). Over 30 mismatch samples at the slow corner, ``cmp`` now reaches 0.85 vdd
between 562 and 587 ps after the falling edge of ``cal_clk`` for an input half a trim
step from the trip point, after a decision of the opposite sign (``detector``, schematic). The
sign-off run of the whole circuit with this comparator (``image``, extracted core) left a trimmed
duty error of -0.133, +0.058 and -0.192% at clock offsets of 0, +15 and -15 mV at the slow corner,
no longer of one sign, and at most 0.081% at the typical corner and 0.171% at the fast corner. The
worst, 0.192%, is about one and a half trim steps at the slow corner, and the project goal on the
duty error after calibration is met with it (0.536% against 0.6%). Why the search still ends more
than half a step from the crossing null there was not traced. The detector filter, which has half a
``cal_clk`` period to follow each code change (see the note on detector settling), is the first
suspect.
