Detector comparator gate levels and speed
=========================================

What was seen
-------------

The first comparator was an NMOS StrongARM fed from a divider at 0.4 of the
level-shift follower output (about 0.72 V). In ``detstart`` at the typical
corner, with ``iref`` open and vcc ramped before vdd, its input gates rose
to 1.18 V and its precharged outputs to 1.32 V, so ``lv_gate_margin_v``
was -0.12 V.

Cause
-----

With no bias current the preamplifier loads pull the followers up to
vcc - VBE, and 0.4 of that is 1.01 V. The comparator's kickback then lifts
the divider tap by another 0.17 V. The outputs, precharged to vdd, were
pushed above it through the reset devices when the comparator clock rose.

Fix
---

Attempt 1 changed to a PMOS-input StrongARM whose outputs reset low, fed
from a divider at 0.2. With ``iref`` open the input gates now stay at
0.59 V (typical), but the comparator was slow: 0.65 ns after the clock
edge, a 1.9 mV input still left ``cmp`` between the rails.

Attempt 2 used 16/0.25 um input devices (4 um² each, four times the drive
of 4/1 um), removed the resets of the inner nodes, which only added
kickback, and made the latch devices 4 um wide. A 1 mV input then
resolves ``cmp`` 0.45 ns after the clock edge.

Attempt 3 raised the divider to 0.28 with 2 um wide rppd, and gave the
latch 0.2 um channels, to lower the comparator's share of the offset. A
1 mV input now resolves ``cmp`` 0.59 ns after the clock edge (typical).

With ``iref`` open, in either supply order, the input gates now reach
0.74 V (typical), 0.67 V (slow) and 0.82 V (fast). The margin is still
negative, by 45 mV (typical), 56 mV (slow) and 39 mV (fast), because the
clock buffer outputs ``k1`` and ``ck`` overshoot the 1.2 V rail for a few
picoseconds on every ``cal_clk`` edge, through the gate-drain capacitance
of their own devices. This is not fixed yet.

Attempt 4 replaced the StrongARM by a double-tail comparator (see the
note on the systematic offset). The input gates are unchanged, and
``detstart`` now prints them on their own as ``sa_gate_max_v`` and
``sa_gate_margin_v``. With ``iref`` open, in either supply order, they
reach 0.737 V (typical), 0.667 V (slow) and 0.820 V (fast), a margin of
0.46 V, 0.47 V and 0.44 V below vdd. ``lv_gate_margin_v`` is still
negative, by 64 mV (typical), 59 mV (slow) and 62 mV (fast). The highest
nodes are now the latch outputs ``o1`` and ``o2`` and the NAND latch output
``q`` (1.26 V at the typical corner), then the clock inverters ``k1``,
``ck`` and ``ckd`` (1.24 V to 1.25 V). Each overshoots the rail for a few
picoseconds on a switching edge, through the gate-drain capacitance of the
devices that drive it. This is not fixed yet.

Attempt 5 replaced the double-tail comparator by an NMOS-input StrongARM fed from a divider at
0.40 (see the note on the StrongARM comparator). An NMOS input works at the higher tap, which
raises the gain into the comparator. With ``iref`` open, in either supply order, the input gates
reach 1.053 V (typical), 0.961 V (slow) and 1.156 V (fast), so ``sa_gate_margin_v`` is 0.147 V,
0.179 V and 0.104 V (``detstart``, schematic). The clock, reset and output stages now run from a
rail at 0.95 vdd, and ``lv_gate_margin_v`` is -0.32 mV, -0.35 mV and -0.28 mV, from the StrongARM
outputs alone (see the note on the overshoot of sg13_lv gates).

Attempt 6 widened the reset of the StrongARM outputs against decisions that stuck (see the note
on the StrongARM comparator, Attempt 7). With ``iref`` absent both outputs fall to ground on every
decision, and the faster reset recharges the inner nodes within 0.2 ns, which lifted both input
gates to 1.285 V at the fast corner, a ``sa_gate_margin_v`` of -25 mV. The divider now has half
the tap resistance at the same ratio (see the same note, Attempt 8). With ``iref`` absent, in
either supply order, the input gates reach 1.104 V (typical), 0.999 V (slow) and 1.217 V
(fast), so ``sa_gate_margin_v`` is 0.096 V, 0.141 V and 0.043 V (``detstart``, schematic, with
the 3 um equalizer of Attempt 12 in that note).
