Detector start-up testbench at the crossed corner slow_hot_low
==============================================================

What was seen
-------------

``detstart`` ramps the supplies with ``iref`` open and records the highest StrongARM input gate.
At the crossed corner ``slow_hot_low`` (ss MOS, wcs npn13G2 and passives, 3.135 V and 1.14 V,
85 C) its second transient, with ``vdd`` first and ``vcc`` from 150 to 250 ns, stopped on a too
small time step at 257.85 ns, with the solver naming the preamplifier input device ``xqap01``. The
gate margin was therefore not measured there (Crossed corners, section Results). You can reproduce
it with::

   signoff sim benches/crossed.toml detstart --corner slow_hot_low --samples 0

Cause
-----

Without ``iref`` the clock phases follow ``vcc``, so the input pair bases sit about 36 mV below
``vcc``, while the cascodes, whose base is at 0.81 ``vcc``, stay off. The input pair therefore
carries no collector current. Both of its junctions are forward biased by about 0.77 V, its VCE is
6 mV, and about 2.7 uA of base current per device flows through the emitters into a tail mirror
whose bias pin floats at 0.65 V. The collector node is held only by the balance of the forward and
reverse transport currents, and every device carries its own self-heating node, which rises by
only 0.017 K.

Nothing in the circuit runs away. Over the 6 ns before the stop the collectors, the tail and the
bias pin only step by 12 to 26 mV with the comparator's clock edges. The stop is a numerical
failure of the device model in this saturated, currentless state, triggered at a breakpoint of the
calibration clock. The rising edge of ``cal_clk`` starts at 257.80 ns and ends at 257.85 ns, where
the step collapses. Two diagnostic runs, which change what is simulated and are therefore not fixes,
support this:

* With self-heating switched off on the 64 input devices (``selft=0``), the run completes.
* With ``cal_clk`` 0.4 ns later, the run stops at 289.4 ns instead, on a falling edge.

The self-heating of npn13G2 is known to stall at zero current. The same state occurs at every corner
without ``iref``, and the locked corners completed only because their step sequence missed
the failure. A bound on the time step made the fast corner stop in the same device (Attempt 2).

Attempts
--------

Each attempt changes only the simulator options of the testbench. Attempts 1, 3 and 4 ran on copies
of the testbench's run deck, Attempt 2 through ``signoff sim`` at ``slow_hot_low``, ``fast_cold_high``
and the locked corners, and Attempt 5 through ``signoff sim`` at the three locked and six crossed
corners, all on the schematic of the detector. The margin is ``sa_gate_margin_v`` at
``slow_hot_low``. Before any change, the locked corners gave 0.09603 V (typical), 0.14074 V (slow)
and 0.04271 V (fast).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ``slow_hot_low``
     - Other corners
     - Result
   * - 1
     - largest time step 50 ps in the transients without bias
     - completes, 0.1108 V (second transient alone)
     - not run
     - superseded by Attempt 2
   * - 2
     - largest time step 100 ps in the transients without bias
     - completes, 0.11075 V, also with ``cal_clk`` 0.4 and 0.8 ns later
     - typical 0.09606 V and slow 0.14074 V, but ``fast`` stops at 189 ns and ``fast_cold_high`` at
       245.85 ns, in ``xqap01``
     - rejected
   * - 3
     - ``itl4=100`` (more Newton iterations a step)
     - stops at 257.85 ns as before
     - not run
     - rejected
   * - 4
     - ``method=trap``
     - completes, 0.10997 V
     - ``fast_cold_high`` stops at 253.85 ns, and the slow margin moves by 1.1 mV
     - rejected
   * - 5
     - junction ``gmin`` 1e-10 S (ngspice default 1e-12 S)
     - completes, 0.11077 V, also with ``cal_clk`` 0.4 ns later
     - every corner completes, and every figure of the locked corners is within 0.12 mV of its value
       before the change
     - kept

Fix
---

``benches/detstart.sp`` sets a junction ``gmin`` of 1e-10 S. The added 100 pA per volt at each
junction is far below the currents that set the gate levels, and the CPU time stays near one minute
a corner. With it ``signoff sim`` gives the gate margins below (schematic, no mismatch). The earlier
figures of the crossed corners are those of Crossed corners, section Results.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``sa_gate_margin_v``
     - Before the change
   * - typical
     - 0.09606 V
     - 0.09603 V
   * - slow
     - 0.14074 V
     - 0.14074 V
   * - fast
     - 0.04282 V
     - 0.04271 V
   * - ``slow_hot_low``
     - 0.11077 V
     - no figure
   * - ``slow_cold_high``
     - 0.10142 V
     - 0.101 V
   * - ``fast_hot_low``
     - 0.07973 V
     - 0.080 V
   * - ``fast_cold_high``
     - 0.07025 V
     - 0.070 V
   * - ``slow_fast_passives``
     - 0.15273 V
     - 0.153 V
   * - ``fast_slow_passives``
     - 0.02372 V
     - 0.024 V

The junction figures of the biased transients moved by at most 0.1 mV at the locked corners.
