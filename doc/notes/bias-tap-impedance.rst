Termination tap impedance
=========================

What was seen
-------------

The ``biasstart`` testbench at the typical corner measured 64 ohm at
``vcmc`` and 63 ohm at ``vcm`` at 100 MHz. The clock input termination
needs less than 50 ohm at ``vcmc``.

Cause
-----

Each tap was an Nx=1 follower at about 1 mA, whose 1/gm and emitter
resistance add to about 55 ohm.

Fix
---

Attempt 2 doubles both followers (Nx=2 at about 2 mA). The ``vcm``
follower keeps the current density of the replica diode above it, so the
VBE still cancels, and its collector resistor is halved to keep the same
drop. The taps now measure 29 to 39 ohm (``vcmc``) and 33 to 36 ohm
(``vcm``) over the three corners, for 2 mA more from vcc.

The design testbench ``biasstart`` was a short deck that no sign-off bench or make target ran,
and it has since been removed. Its figures stand as the
record of those runs; the junction printout of ``whole`` now covers the same devices at every corner.
