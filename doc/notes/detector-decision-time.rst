Comparator decision time into the logic
=======================================

What was seen
-------------

With every register of the calibration logic on the comparator's edge, the comparator's decision
time sets how late ``cmp`` reaches the trim pins. The ``decision`` testbench (schematic) measures it
from the falling edge of ``cal_clk`` for a large input (1.5% of duty), half a trim step and 1/20 of a
step, each after a decision of the other sign. With the light load of the former testbench (one
inverter and 22 fF) the slow corner took 633 ps to 0.85 ``vdd`` for half a step, against the 0.6 ns
that the plan had budgeted. The routed logic first loaded ``cmp`` with 150 to 340 fF, because every
select and register that needs the decision took it straight from the port, and then the output
latch took up to 0.85 ns at the slow corner, or did not flip within the window at all.

Cause
-----

``cmp`` is a node of the output latch. Its load slows the latch's own regeneration, and the latch's
inverter (6 um PMOS, 1 um NMOS) swings it slowly over its last part, so the time to 0.85 ``vdd`` grows
much faster with the load than the time to ``vdd``/2, where the logic switches. At the slow corner a
decision 1/20 of a step from the trip point in the rising direction is not taken into the latch before
the comparator is reset at the rising edge of ``cal_clk``, and ``cmp`` keeps the previous decision.
A trial run of the testbench with a tenth of a step lost the same direction, and half a step is
decided in both directions.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slow corner, half a step, ``vdd``/2 / 0.85 ``vdd``
     - Result
   * - 1
     - Logic input on ``cmp`` alone, 40 fF
     - not printed / 0.67 ns
     - the routed logic then needed a buffer tree of 0.6 ns on ``cmp``
   * - 2
     - Two-inverter driver after the latch on ``vdl``, 340 fF
     - no crossing within 0.9 ns
     - each swing of the load pulled ``vdl`` down
   * - 3
     - The same driver on ``vdd``, 340 fF, then 100 fF
     - 0.79 / 0.85 ns, then 0.76 / 0.82 ns
     - slower at ``vdd``/2 than without it, and ``detstart`` stopped on a too small time step at the
       typical corner with the driver in place, so it was removed
   * - 4
     - No driver, ``cmp`` drives the six selects at the pins and one buffer for the rest of the
       logic (about 50 fF routed, 100 fF in the testbenches)
     - 0.66 / 0.85 ns
     - kept

Fix
---

The comparator is unchanged. The logic buffers ``cmp`` once for its search registers, so that the
comparator drives the six selects at the pins and that buffer, and the ``flow`` testbench reports the
routed load, which the row ``routed_cmp_load`` holds to the 100 fF of the testbenches. The timing
constraints take the decision time at ``vdd``/2 in the later direction (0.66 ns at the slow corner),
as a static timing analysis takes an input's arrival, with the slow slew of the latch's inverter as
the input transition (0.3 ns). The ``decision`` testbench counts a near-null decision that is lost
in one direction (``decision_near_null_lost``), and the model holds ``cmp`` where a decision would
take longer than the low phase of ``cal_clk``.

The comparator misses the 0.6 ns that the plan had given it at 0.85 ``vdd``, and a faster one would
leave the filter more time. A wider tail device and a latch twice as wide gained about 30 ps at the
slow corner on copies of the cell, which was not worth the new offset and start-up runs.
