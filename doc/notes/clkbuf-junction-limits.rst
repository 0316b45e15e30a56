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

Attempt 3
---------

With the 100 ohm degeneration of stage 1, the low-side device is never off.
At the negative clock peak it still carries 0.5 to 1 mA while its emitter
follows its low base and its collector sits near vcc, so it must be judged
against the 1.8 V limit for a conducting device. The half-tail rule of the
testbench counted it as off. The testbench now counts a device as
conducting while it carries at least a tenth of its tail current, in every
stage. Stage 1 then has no off state, and its worst VCE read 1.90 V
(typical) and 1.96 V (slow) with the first cut's bias, and about 1.80 V
(fast, from the earlier testbench's off figure).

Two changes lower it:

- ``vcmc`` is one VBE below vcc. The follower in ``bias`` has its base on
  vcc through a 56 ohm stopper and runs at a quarter of the usual current
  density (Nx=8 at 2 mA), so ``vcmc`` moves from about vcc - 1.0 V to
  vcc - 0.82 V (vcc - 0.85 V slow, vcc - 0.77 V fast). Note that vcc - 0.8 V
  cannot be reached from vcc by an npn follower at -5 C.
- A 26 ohm resistor shared by both stage-1 loads drops them by 0.12 V with
  the stage-1 tail and the trim DAC's common current.

Stage 2, whose emitters follow the stage-1 loads, rises by the same 0.12 V.

One ``clockchain`` run per corner, schematic, in volts. The figures before
the arrow are the first cut with the new counting rule and the detector
filter as the clock load (the fast ones from the earlier testbench), the
others are the cell with all the changes of this round (the trim tap of
Attempt 3 in the note on the trim DAC corner limits and the split devices
of Attempt 3 in the note on the null difference). The tail node and ``vcc - vcmc`` are printed from
this attempt on.

============================== ======= =============== =============== ===============
Figure                         limit   typical         slow            fast
============================== ======= =============== =============== ===============
stage-1 conducting VCE         1.8     1.90 -> 1.57    1.96 -> 1.65    1.80 -> 1.45
stage-2 VCE, worst             1.8     1.52 -> 1.58    1.59 -> 1.65    1.40 -> 1.48
stage-3 VCE, worst             1.8     1.38 -> 1.38    1.47 -> 1.47    1.22 -> 1.23
base-collector forward, worst  0.4     0.15 -> 0.13    0.06 -> 0.04    0.31 -> 0.31
``XQCF`` VCE                   1.4     0.87 -> 0.87    1.03 -> 1.02    0.66 -> 0.65
stage-1 tail node, lowest              1.44            1.21            1.70
``vcc - vcmc``                         0.82            0.85            0.77
============================== ======= =============== =============== ===============

The stage-1 high-side device stays reverse biased at its collector (no
forward bias in stage 1 at any corner), and the stage-1 tail node rises
with ``vcmc``, so the 4 mA tail has more headroom than before. The worst
stage-2 VCE, now 1.65 V at the slow corner, is the margin that limits any
further drop of the stage-1 loads.

Attempt 4
---------

The trim moved to the stage-2 loads, and stage 2 is now degenerated (40 ohm
per side with a 0.2 pF emitter capacitor, 10 mA, see the note on the trim
injection point). The testbench now takes the stage-2 VCE from each side's
own emitter node and sums the eight instances per side for the current that
decides whether a device conducts.
The common drop of the stage-2 loads is 45 ohm at the larger tail, and the
stage-1 drop is 30 ohm now that the trim current no longer flows in it.

One ``clockchain`` run per corner, final cell, schematic, in volts:

============================== ======= ======= ======= =======
Figure                         limit   typical slow    fast
============================== ======= ======= ======= =======
conducting VCE, worst          1.8     1.59    1.67    1.50
off VCE, worst                 2.0     1.50    1.59    1.32
``XQCF`` VCE                   1.4     0.99    1.06    0.86
base-collector forward, worst  0.4     0.04    0.00    0.13
============================== ======= ======= ======= =======
