TAS swing short of its budget
=============================

What was seen
-------------

With 29.5 ohm of rppd degeneration and 9.0 mA per side, the ``sigpath``
testbench at the typical corner gave 473 mVppd at the output for a
0.7 Vppd full-scale 937.5 MHz input, against about 530 mVppd in the plan.
HD3 was -53.3 dBc.

Cause
-----

The budget divides the input by the rppd value alone. The emitter sees
the device's own emitter resistance (2.9 ohm at Nx=10) and 1/gm (2.9 ohm at
9 mA) as well, so the transconductance is about 15% lower than planned.
The swing and HD3 trade against each other through the same resistor, so
both budget figures (530 mVppd and -52 dBc) cannot be met exactly at once.

Fix
---

The degeneration is set to 26.8 ohm (rppd w=22u l=2u), and the vcm replica
resistor is scaled with it (w=2.2u l=2u) so that the TAS current stays at
9 mA.

.. list-table:: ``sigpath``, full-scale 937.5 MHz tone (sine sources in attempts 1 and 2, NRZ in attempt 3)
   :header-rows: 1

   * - Attempt
     - Degeneration
     - Swing, typical
     - HD3, typical
     - HD3, fast
   * - 1
     - 29.5 ohm
     - 473 mVppd
     - -53.3 dBc
     - not run
   * - 2
     - 25.6 ohm
     - 528 mVppd
     - -50.4 dBc
     - -49.0 dBc
   * - 3
     - 26.8 ohm
     - 511 mVppd
     - -51.9 dBc
     - -49.4 dBc

Attempt 3 is kept. It gives 477 mVppd at the slow corner, against the
specification's 400 mVppd, and 569 mVppd at the fast corner.

The design testbench ``sigpath`` was a short deck that no sign-off bench or make target ran,
and it has since been removed. Its figures stand as the
record of those runs; the junction printout of ``whole`` now covers the same devices at every corner.
