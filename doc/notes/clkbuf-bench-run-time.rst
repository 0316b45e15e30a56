Clock chain testbench run time
==============================

What was seen
-------------

CI runs ``clocknull`` 90 times (30 mismatch samples at each of three corners)
and ``clockchain`` once per corner. One ``clocknull`` run took 13 to 15.5 s of
CPU and one ``clockchain`` run 2.7 to 3.7 min on the development machine.

The null difference of ``clocknull`` also depended on the time step. Rerun
at a largest step of 0.25 ps instead of 1 ps, single samples moved by up to
0.085 % of duty (see the note on the clock chain offset against the trim
reach). That is a third of the 0.15 % that the rows
``null_difference_mismatch_*`` allow at 3 sigma, so part of the measured
spread was error of the testbench.

Cause
-----

A ``clocknull`` run solves six operating points (three probes and the start
of each of the three windows) and integrates three windows of 230 ps at a
largest step of 1 ps. Counted with ``rusage`` in one run (fast corner,
sample 1, extracted core), the operating points took 3515 of 6114 Newton
iterations and the windows 2599 iterations over 732 time points. Every
operating point first tries 100 plain Newton iterations, which never
converge on this circuit, and then falls back to dynamic gmin stepping,
which needs about 300 more. This holds at all three corners.

``clockchain`` starts from zero supplies, so its operating point is trivial,
and almost all of its time is the 10.2 ns transient at 0.5 ps steps.

Most of the step dependence of the null difference came from the
measurement, not from the integration. ``meas avg`` does not interpolate at
``from`` and ``to``. It averages from the first time point after ``ta`` to
the last one before ``tb``, so it leaves out up to one step at each end of
the period. Both ends lie at a rising crossing of ``clk_selp - clk_seln``,
where the signal is small but steep, so the missing pieces do not cancel.
Their area grows with the square of the distance to the nearest time point,
which changes from sample to sample and from window to window. With a 1 ps
step this moved the detector null by up to 0.06 % of duty, in either
direction. ``meas integ`` interpolates at both ends and has no such error.

Fix
---

Attempt 1 sets ``noopiter`` in ``clocknull``, so every operating point goes
straight to gmin stepping. The same run then took 5513 iterations instead of
6114 (-10 %), and the figures agree within 2e-5 % of duty and 1e-4 codes
(``clocknull``, samples 1 and 18 at the fast corner and 1 and 2 at the
typical corner, extracted core).

Attempt 2 replaced the three probe operating points with one DC sweep over
the offset and the code, each point starting from the one before. Each new
point still needed gmin stepping, and the sweep took 1341 iterations against
about 1000 for three separate operating points. It was not kept.

Attempt 3 raised the largest step of the windows from 1 to 2 ps. The run
took 155 instead of 244 time points per window but about the same CPU time,
and the null difference of one sample moved from +0.023 to +0.064 %, so it
was not kept. Note that the 1 ps step itself is coarse for this bench. At
0.25 ps the null difference of single samples moved by up to 0.085 % (see
the note on the clock chain offset against the trim reach), so a finer step,
not a coarser one, is what the null difference rows need.

Attempt 4 computes the mean of each window as the integral of
``clk_selp - clk_seln`` from ``ta`` to ``tb`` over ``tb - ta``, at the same
1 ps step. The offsets, codes and windows are unchanged, and so are the
figures that the rows read. The ``lv`` line that ``meas`` printed for each
window is now ``area``, the integral.
To judge it, a reference was run at a largest step of 0.125 ps, at which
the figures from ``meas avg`` and from the integral agree within 0.0015 %.
Halving the step to 0.0625 ps moved the null difference by 0.0004 % or
less and the crossing null by 0.005 codes or less (fast corner, sample 6),
and going from 0.25 to 0.125 ps moved them by 0.0003 % and 0.005 codes
(fast corner, sample 1). At 1 ps the new mean agrees with the reference
within 0.006 % in every sample checked, where ``meas avg`` was off by up to
0.059 % (see the results below). The measurement is kept.

Attempt 5 used the trapezoidal rule at 1 ps. The null difference of fast
sample 1 was off from the reference by +0.006 and +0.005 % with the
integral, about the same as Gear, and by +0.041 % with ``meas avg``. The
run took 5497 instead of 5513 Newton iterations. It was not kept.

Attempt 6 solves with KLU instead of Sparse 1.3 (``.options klu``). The
figures are the same to the last printed digit, and the gmin stepping of
the six operating points needs fewer iterations (4510 instead of 5513 in
all for fast sample 1, 3693 instead of 4518 for fast sample 18, 3593
instead of 3772 for typical sample 13), while the CPU time per iteration
stays about the same. It is kept.

Attempt 7 tried to share the three probe operating points. One DC sweep
over the clock offset (with the other side mirrored by a controlled
source) and over bit 4 gave the same probes, but the step of bit 4 still
fell back to gmin stepping, and the sweep took 1013 iterations against
about 960 for the three separate operating points (fast sample 1, KLU).
Raising ``itl2`` to 300 so that the sweep could continue from the point
before made it 2781 iterations, and source stepping in place of gmin
stepping (``gminsteps=0``) failed at all six operating points. None of it
was kept. Each window still needs its own operating point, because the
state at the end of another window carries the heating of stage 3.

Attempt 8 followed a run at a crossed corner (slow devices, 85 C, 3.135 V,
``make crossed``), where gmin stepping, source stepping and the transient
operating point all failed with ``noopiter`` and KLU, and the run gave no
figure. The same deck without the two options converged, and so did the deck
with them and 1 Gohm from every node to ground (``rshunt=1e9``). At that
corner and at the typical corner the two converging decks agree within
0.001% of duty and 0.001 codes (``clocknull``, no mismatch, extracted core).
The deck with ``rshunt`` then failed in the same way at slow sample 9 of the
sign-off run in CI.

Attempt 9 drops ``noopiter`` and KLU again, so the plain Newton attempt
comes first, as in the deck before Attempt 1. Every one of the 90 samples
converges (``clocknull``, 30 samples at each of typical, slow and fast,
extracted core), and so does the crossed corner above. The 3-sigma figures
are those of the deck with both options to the last printed digit (null
difference 0.215% and 0.222% at the fast corner, trim reach 1.9 to 61.5
codes). The saving of Attempts 1 and 6 is given up for an operating point
that converges at every corner and sample run so far. Attempt 4 is kept.

``clockchain`` is unchanged. A larger step would move its nominal null
difference for the same reason, and its start from zero supplies is what
the bias settling figures are read from. It takes its duty and mean from
the output interpolated onto a 0.1 ps grid over whole periods, so it does
not have the error of ``meas avg``.

Results
-------

CPU times of single runs of the same deck (fast corner, sample 1, extracted
core) taken one after the other on the shared machine, whose load moved
every figure by about 10 %:

.. list-table::
   :header-rows: 1

   * - Run
     - before
     - ``noopiter``
   * - ``clocknull``, first pair, s
     - 25.1
     - 23.3
   * - ``clocknull``, second pair, s
     - 23.1
     - 23.8
   * - ``clocknull``, Newton iterations
     - 6114
     - 5513
   * - ``clockchain``, mean over three corners, min
     - 4.8 (``-j 2``)
     - 5.3 (``-j 1``), bench unchanged

The saving of about 10 % in iterations did not show against the load of
the machine. Shorter windows (the 150 ps before the measured period) and
fewer devices outside the clock chain were not tried.

The null difference of single samples at +15 / -15 mV in %, and the
crossing null in codes, from the reference at 0.125 ps and from the deck
before and after Attempts 4 and 6 at 1 ps (``clocknull``, extracted core,
each sample run on its own with the netlist and seed that ``signoff sim``
gives it):

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Reference, 0.125 ps
     - 1 ps, ``meas avg`` (before)
     - 1 ps, integral (now)
     - Crossing null, reference
     - Crossing null, now
   * - typical, 1
     - +0.019 / +0.021
     - +0.036 / +0.036
     - +0.025 / +0.024
     - 47.55 / 23.08
     - 47.56 / 23.07
   * - typical, 13
     - +0.002 / +0.004
     - -0.054 / -0.055
     - +0.001 / +0.001
     - 50.36 / 24.51
     - 50.31 / 24.46
   * - slow, 1
     - +0.005 / +0.021
     - +0.040 / +0.054
     - +0.011 / +0.023
     - 46.80 / 22.99
     - 46.80 / 23.00
   * - slow, 22
     - -0.013 / -0.006
     - -0.039 / -0.034
     - -0.009 / -0.005
     - 40.64 / 15.88
     - 40.65 / 15.89
   * - fast, 1
     - +0.028 / +0.023
     - +0.060 / +0.052
     - +0.034 / +0.026
     - 48.08 / 23.88
     - 48.08 / 23.88
   * - fast, 6
     - +0.064 / +0.058
     - +0.033 / +0.025
     - +0.065 / +0.057
     - 42.74 / 17.48
     - 42.73 / 17.46
   * - fast, 18
     - -0.008 / -0.010
     - -0.046 / -0.052
     - -0.004 / -0.009
     - 37.70 / 11.57
     - 37.71 / 11.57

The deck now differs from the reference by -0.004 to +0.006 % in the null
difference and by 0.05 codes or less in the crossing null. Its error has
a mean of +0.002 %, where it ranged from -0.059 to +0.035 % before.

CPU time of the old and the new deck run side by side, one pair at a
time, on the same samples (``clocknull``, fast corner, samples 1 to 10,
extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - now
   * - CPU time, samples 1 to 10, s
     - 232
     - 176
   * - CPU time per run, range, s
     - 16.6 to 29.5
     - 14.1 to 25.7
   * - change per pair
     -
     - -50 to +6 %
   * - Newton iterations, fast samples 1 and 18, typical sample 13
     - 5513, 4518, 3772
     - 4510, 3693, 3593

Single pairs at typical sample 1 and slow sample 1 took 13.9 and 11.8 s
before against 14.1 and 11.9 s now. The saving depends on how many gmin
steps a sample needs. The whole run of 90 samples below took 21.7 min of
CPU (14.5 s per run, ``-j 2``).

The rows ``null_difference_mismatch_*`` and ``trim_reach_*`` with the new
deck (``clocknull``, ``--samples 30``, extracted core), against the run of
the same cell with the old deck:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - null difference at +15 mV, mean / sigma, %
     - -0.031 / 0.077 -> -0.009 / 0.063
     - -0.030 / 0.070 -> -0.014 / 0.060
     - -0.026 / 0.081 -> -0.004 / 0.070
   * - null difference at -15 mV, mean / sigma, %
     - -0.034 / 0.077 -> -0.010 / 0.064
     - -0.018 / 0.070 -> -0.004 / 0.061
     - -0.031 / 0.081 -> -0.011 / 0.070
   * - null difference at +15 mV, worst of mean -/+ 3 sigma, %
     - -0.263 -> -0.200
     - -0.239 -> -0.195
     - -0.269 -> -0.215
   * - null difference at -15 mV, worst of mean -/+ 3 sigma, %
     - -0.265 -> -0.202
     - -0.228 -> -0.186
     - -0.275 -> -0.222
   * - crossing null at +15 mV, mean -/+ 3 sigma, codes
     - 28.8 to 60.5
     - 29.5 to 59.3
     - 27.5 to 61.5
   * - crossing null at -15 mV, mean -/+ 3 sigma, codes
     - 3.0 to 35.0
     - 4.2 to 34.6
     - 1.9 to 36.1

The crossing nulls and the trim step are the same as before, because
Attempts 4 and 6 leave the crossings unchanged. The null difference still
misses the 0.15 % of the specification at every corner. What was removed
is error of the testbench, 0.04 to 0.06 % of the 3-sigma figure.

Not run: the reference at 0.0625 ps beyond fast sample 6, the reference on
more than the seven samples above, and any of this on the schematic core.
``clockchain`` and the other benches were not rerun.
