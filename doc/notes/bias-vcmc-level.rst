Clock termination level
=======================

What was seen
-------------

At ``vcmc`` = vcc - 1.0 V the stage-1 low-side device of the clock buffer
reached 1.90 V (typical) and 1.96 V (slow) of VCE at the negative clock
peak while still conducting, over the 1.8 V limit. The note on the clock
buffer junction limits (Attempt 3) has the details.

Cause
-----

The stage-1 emitters follow the low clock pin, one VBE and 0.15 V below
``vcmc``, while the lightly loaded collector sits near vcc.

Fix
---

Attempt 1 raises ``vcmc``. The follower's base is tied to vcc through a
56 ohm stopper instead of the 1.2 kohm and 31 kohm divider, and the
follower is Nx=8 at 2 mA, a quarter of the former current density. The
node ``vcmc_set`` is kept. Note that an npn follower from vcc cannot reach
vcc - 0.8 V at -5 C, so the clock buffer also drops its stage-1 loads.

Results
-------

``biasstart`` and ``clockchain``, one run per corner, schematic:

==================== ========= ========= =========
Figure               typical   slow      fast
==================== ========= ========= =========
vcc - vcmc, V        0.82      0.85      0.77
vcmc impedance, ohm  17.1      18.9      16.3
==================== ========= ========= =========

``vcmc`` needs no reference current, so it is the same with ``iref``
absent. The TAS current still settles within 1 % at 6.5 ns (typical),
5.6 ns (slow) and 8.2 ns (fast), as in the note on bias start-up time.

The design testbench ``biasstart`` was a short deck that no sign-off bench or make target ran,
and it has since been removed. Its figures stand as the
record of those runs; the junction printout of ``whole`` now covers the same devices at every corner.
