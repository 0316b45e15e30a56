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
   * - ``whole``, 28.3 ns with the cosimulated logic, extracted core
     - 3
     - about 7 min (6 min 59 s for ``image``, typical)
     - 21 min
     - 38 min
   * - ``image``, one clock offset
     - 9
     - about 7 min
     - 63 min
     - 113 min
   * - ``detector``, one mismatch sample
     - 90
     - 23 to 25 s
     - 36 min
     - 65 min
   * - ``clocknull``, one mismatch sample
     - 90
     - 13 to 15.5 s
     - 22 min
     - 39 min
   * - ``clockchain``
     - 3
     - 2.7 to 3.7 min
     - 10 min
     - 17 min
   * - ``detstart``, both supply orders
     - 3
     - about 2 min
     - 6 min
     - 11 min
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
   * - sum
     -
     -
     - about 164 min
     - about 295 min

``.ci/run`` in a fresh clone with an empty HOME took 41 min 31 s of wall time and 225 min of CPU on
this machine, with four whole-circuit mismatch runs beside it, so its CPU figure reads high against
the sum above. Either way the sum is over the 200 minutes that CI can spend at the slower speed on
two cores, and it is listed in ``signoff/pending`` as ``ci-time``. On this machine ``signoff`` runs eight simulations at
a time, so CI itself takes far less than the sum. The whole-circuit runs take most of it. Their
device count grew with the separate instances that the mismatch budget needs (336 npn13G2 against
170 in the first cut), and the note on the whole-circuit run time records what was done about it:
a shorter record (10%), idle DACs during the calibration with 2 ps steps (about 20%), and
ngspice's default tolerance with 4 ps steps (about 40% more). What is left to try is fewer,
larger devices where matching does not matter (the cascodes and dummy cascodes of the core, the
detector's cascodes and tail), a narrower bracket and fewer steps in the detector's trip-point
search, and a shorter ``clockchain``.
