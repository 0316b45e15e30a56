CPU time
========

Every simulation runs on one thread. The times below are CPU times of single runs on the 8-core
development machine while other simulations ran beside them, so they read somewhat high. CI runs
every row at every corner and sample that the sign-off configurations name, and a slower machine
with two cores was seen to take about 1.8 times as long for a whole-circuit run (9 against
5 minutes), so the sum of the single runs is given at that speed too. CI has 120 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs in CI
     - One run
     - All, this machine
     - All, at 1.8 times
   * - ``whole``, 25.1 ns with the cosimulated logic, extracted core
     - 3
     - about 6.7 min (6 min 42 s, typical)
     - 20 min
     - 36 min
   * - ``image``, one clock offset
     - 9
     - about 6 min (5 min 58 s, typical, +15 mV)
     - 54 min
     - 97 min
   * - ``detector``, one mismatch sample
     - 90
     - about 12.6 s
     - 19 min
     - 34 min
   * - ``decision``, since the re-timing
     - 3
     - about 35 s
     - 2 min
     - 3 min
   * - ``clocknull``, one mismatch sample
     - 90
     - about 14.5 s
     - 22 min
     - 39 min
   * - ``clockchain``
     - 3
     - 4.8 to 5.3 min
     - 15 min
     - 27 min
   * - ``detstart``, both supply orders
     - 3
     - about 2.8 min
     - 8 min
     - 15 min
   * - ``trimbits`` and its planted fault
     - 6
     - about 6 s
     - 1 min
     - 1 min
   * - core: DRC, LVS, extraction, ``coretap`` and the planted tap fault
     - 1 + 6
     - 20 s, 25 s a ``coretap`` run
     - 3 min
     - 5 min
   * - pytest, logic testbench, cosimulation and layout builds
     - 1
     - about 2 min
     - 2 min
     - 4 min
   * - ``model``, block runs and three model runs
     - 3 + 1 for its planted fault
     - about 3.3 min
     - 13 min
     - 24 min
   * - ``logic``
     - 1 + 2 for its planted faults
     - about 1.2 min
     - 4 min
     - 7 min
   * - ``flow``, two threads
     - 1
     - about 3.2 min of CPU
     - 3 min
     - 6 min
   * - sum
     -
     -
     - about 164 min
     - about 295 min

The table's single-run figures were measured on the development machine before the calibration was
re-timed, beside other simulations, except where a row says otherwise. The re-timing changed four
of them. The ``detector`` testbench no longer measures its decision time, which takes about 30% off
each of its 90 runs (8.2 to 9.1 s down to 5.5 to 6.9 s for a typical sample). The new ``decision``
testbench runs once at each corner, about 35 s each. The ``model`` testbench runs the same deck among
its block runs, and the ``logic`` testbench takes about 1.3 to 1.9 min with its new cases. The
``flow`` testbench routes a larger block, in 4.5 to 6.5 min of wall time on its two threads.

``.ci/run`` in a fresh clone with an empty HOME, with nothing else running, took 17 min 23 s of wall
time and 103.0 min of CPU (6146 s user and 33 s system) on this machine on 2026-12-21, eight
simulations at a time. The CPU figure covers every run of CI, so at 1.8 times it is about 185
minutes, inside the 200 minutes that CI can spend at the slower speed on two cores. Before the
re-timing two runs took 131 and 152 min of CPU.

The whole-circuit runs take most of it. What was done about them is recorded in the note on the
whole-circuit run time: a shorter record, idle DACs during the calibration, ngspice's default
tolerance with 4 ps steps, the reset released during the untrimmed record (11% fewer time points)
and the trapezoidal rule (23% fewer time points). The detector cell lost 26 of its 105 npn13G2
where matching does not matter, which every whole-circuit run carries too.
