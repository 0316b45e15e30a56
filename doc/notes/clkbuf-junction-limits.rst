Clock buffer junction limits
============================

What was seen
-------------

In the first-cut ``clockchain`` runs the fast corner showed 0.50 V of
base-collector forward bias in the clock buffer, and the worst conducting
VCE read 1.77 V (fast), 1.88 V (typical) and 1.99 V (slow) against the 1.8 V
limit. That testbench called a device conducting while its base was above
its partner's, so the off device just after each crossing was counted as
conducting.

The testbench now prints each figure per stage. A switching device counts as
conducting while its collector current is at least half its tail current,
and as off otherwise, and only the records from 4.0 ns on are judged. With
this measure and the first cut's stage 2 and stage 3 (run with the other
changes of this round), the conducting VCE still read 1.82 V (stage 2) and
1.81 V (stage 3) at the typical corner and 1.86 V and 1.94 V at the slow
corner, so the excess was real.

Cause
-----

The 0.50 V forward bias was the common-mode follower ``XQCF``. Its cascode
gate sat one VBE above its base, and the hv cascode needs about 1.2 V of
gate drive at 10 mA with its body at ground, so the follower saturated once
the control current flowed at the fast corner.

A CML stage driven through a follower sits at about two VBE plus half the
difference of the two swings at the crossing, where both devices carry half
the tail. At -5 C two VBE are about 1.85 V.

Fix
---

Attempt 1 moved the cascode gate one VBE higher. The follower then reached
1.56 V of VCE at the slow corner, over the 1.4 V that its base allows.

Attempt 2 splits the replica margin resistor in two (170 ohm and 545 ohm) and
takes the cascode gate from between the replica diodes, 0.27 V above the
follower base, so the replica levels are unchanged. The stage-2 followers are
removed, and stage 3 is driven straight from the stage-2 loads, which share a
75 ohm resistor to vcc that drops them by 0.45 V. That keeps the stage-3
base-collector junction out of forward bias and puts stage 3 at about one VBE
plus 0.45 V. It also saves the 6 mA of the followers.

Results
-------

One ``clockchain`` run per corner with Attempt 2, schematic, in volts:

============================== ======= ======= ======= =======
Figure                         limit   typical slow    fast
============================== ======= ======= ======= =======
conducting VCE, worst          1.8     1.71    1.74    1.64
off VCE, worst                 2.0     1.90    1.96    1.80
``XQCF`` VCE                   1.4     0.87    1.03    0.66
base-collector forward, worst  0.4     0.15    0.07    0.31
============================== ======= ======= ======= =======

The worst conducting and off VCE are now both in stage 1, whose
degeneration lowers the off device's emitter. The worst forward bias is
stage 3 at the typical and slow corners and ``XQCF`` at the fast corner.
