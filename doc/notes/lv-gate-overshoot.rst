Overshoot of sg13_lv gates above vdd
====================================

What was seen
-------------

``detstart`` prints ``lv_gate_margin_v``, vdd less the highest voltage on any sg13_lv gate of the
detector over both supply orders with ``iref`` absent. With the double-tail comparator it was
about -0.06 V at every corner (schematic). The clock inverter outputs, the latch outputs and the
NAND latch rose up to 64 mV above vdd for a few picoseconds on each ``cal_clk`` edge.

Cause
-----

A CMOS output that sits at its supply through a conducting PMOS is pushed above it whenever a
gate that couples into it rises, through the gate-drain capacitance of its own devices or of the
devices it drives. The PMOS then carries the coupled current back, with the node a little above
the rail. No choice of edge rate makes that excursion zero.

Fix
---

Attempt 1 moved the comparator clock inverter, the output resets, the output inverters, the
latch and the output buffer to ``vdl``, a rail at 0.95 vdd from an rppd divider with 1 pF of
cap_cmim. Their outputs now stay at least 18 mV below vdd, the clock line ``ck`` being the
highest. The StrongARM latch itself stays on vdd, because it barely regenerates at 1.14 V. Its
winning output, held at vdd by the latch PMOS, is pushed up when the losing output is reset. The
testbench's own ``cal_clk`` node, driven from vdd through 50 ohm, rises 20 uV above vdd through
the clock inverter.

.. list-table:: ``detstart``, both supply orders, ``iref`` absent, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - ``lv_gate_max_v`` (StrongARM output)
     - 1.2003 V
     - 1.1403 V
     - 1.2603 V
   * - ``lv_gate_margin_v``
     - -0.32 mV
     - -0.35 mV
     - -0.28 mV
   * - highest gate on ``vdl`` (``ck``)
     - 1.173 V
     - 1.122 V
     - 1.221 V

The remaining excursion of about 0.3 mV lasts a few picoseconds. The kit rates the gate voltage
of its thin-oxide NMOS and PMOS at 1.65 V at 125 °C (SG13G2 Process Specification, Rev. 1.2,
sections 2.1 NMOS and 2.2 PMOS). The highest lv gate in ``detstart`` is 1.2603 V at the fast
corner, 0.39 V below that rating, so the excursion is accepted and ``lv_gate_margin_v`` is not
held to zero.

The later changes to the StrongARM reset (see the note on the StrongARM comparator, Attempts 7 to
12) push its outputs further above vdd when vdd comes up before vcc. ``lv_gate_margin_v`` is now
-33.4 mV (typical), -34.0 mV (slow) and -15.7 mV (fast) (``detstart``, schematic), and ``o1`` and
``o2`` are the highest lv gates at every corner. The highest, 1.276 V at the fast corner, is still
0.37 V below the rating above, so the excursion is accepted on the same grounds. Its cause was not
traced further.

Later figures
-------------

The figures above predate later changes of the detector's output path and of ``detstart``. On
2026-12-21 ``detstart`` printed ``lv_gate_margin_v`` of -33, -34 and -16 mV at the typical, slow and
fast corners (``signoff run signoff/hoimux.toml``, schematic), and the testbench as it stood before
that day's changes gave the same -33 mV at the typical corner. The gates are the StrongARM outputs
``o1`` and ``o2`` (1.233 V at the typical corner), in the order with ``vdd`` first and ``vcc``
ramped 150 ns later, while the other order leaves them 1 mV above ``vdd``. Why they now rise that
far, and which change raised them, was not traced, and no fix was tried. The figure gates nothing.
It stays listed in ``signoff/pending`` as ``lv-gate-overshoot``.

