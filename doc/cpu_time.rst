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

The figures of the table come from runs beside other simulations (four to fifteen at a time on
eight cores), and the ``detstart`` figure is scaled from a run of the longer testbench that it
replaced, so the sum reads high. ``.ci/run`` in a fresh clone with an empty HOME, with nothing else
running, took between 20 min 52 s and 24 min 8 s of wall time and between 131 and 152 min of CPU on
this machine in two runs, eight simulations at a time. Before the model, logic and flow testbenches
were added it took 18 min 56 s and 135 min of CPU. The CPU figure covers every run of CI, so at 1.8
times it is about 236 to 274 minutes, over the 200 minutes that
CI can spend at the slower speed on two cores. It is listed in ``signoff/pending`` as ``ci-time``.

The whole-circuit runs take most of it. What was done about them is recorded in the note on the
whole-circuit run time: a shorter record, idle DACs during the calibration, ngspice's default
tolerance with 4 ps steps, the reset released during the untrimmed record (11% fewer time points)
and the trapezoidal rule (23% fewer time points). The detector cell lost 26 of its 105 npn13G2
where matching does not matter, which every whole-circuit run carries too. The ``detector``
testbench takes about half its former time with a narrower bisection and shorter transients.
``detstart`` starts the
second supply 150 ns after the first instead of 300 ns and ends at 300 ns instead of 500 ns, with
the same figures within 0.2 mV at the fast corner. What is left to try is fewer, larger devices in
the core's cascodes and dummy cascodes (they are drawn, so the layout changes too) and a cheaper
``clockchain``.
