CPU time
========

Every simulation runs on one thread. The times below are wall-clock times of single runs on an
8-core machine that was running other simulations at the same time, so they are upper bounds of the
CPU time. They are compared with the plan's figures: 6 minutes for a whole-circuit run, 30 s for a
detector run and about 25 minutes for all of CI.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Time
     - Plan
   * - ``whole``, 31.3 ns with the cosimulated logic
     - typical / slow / fast
     - 5 min 11 s / 4 min 41 s / 6 min 18 s
     - 6 min
   * - ``image``, 31.3 ns, one clock offset
     - typical
     - 5 min 18 s (three offsets in parallel, 15 min 53 s of CPU)
     - 6 min
   * - ``detector``, one mismatch sample
     - typical
     - about 20 s
     - 30 s
   * - ``detstart``, both supply orders
     - typical
     - about 2 min
     - none
   * - ``clockchain``
     - typical / slow / fast
     - 40 s / 40 s / 46 s
     - none
   * - ``sigpath``
     - each
     - about 4 s
     - none
   * - ``calsmoke``
     - typical
     - 0.9 s
     - none
   * - ``signoff run signoff/hoimux.toml``
     - every corner and sample
     - 12 min 15 s (82 min of CPU)
     - none
   * - all of CI (``.ci/run`` in a fresh clone)
     - every corner and sample
     - 12 min 41 s (83 min of CPU)
     - 25 min

The fast-corner ``whole`` run is over the plan's 6 minutes by about 5%. ``signoff`` runs the 12
whole-circuit runs, the 90 detector samples and the other benches in parallel on the 8 cores, so all
of CI takes about half the plan's 25 minutes. On a 2-core machine it would take about 45 minutes.
