Clock chain testbench run time
==============================

What was seen
-------------

CI runs ``clocknull`` 90 times (30 mismatch samples at each of three corners)
and ``clockchain`` once per corner. One ``clocknull`` run took 13 to 15.5 s of
CPU and one ``clockchain`` run 2.7 to 3.7 min on the development machine.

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

``clockchain`` is unchanged. A larger step would move its nominal null
difference for the same reason, and its start from zero supplies is what
the bias settling figures are read from.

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
