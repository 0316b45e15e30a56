Bias start-up time
==================

What was seen
-------------

In the first cut every level of ``bias`` came from hv MOS mirrors with
1 um channels, all on the gate line of the 100 uA reference diode. The
``biasstart`` testbench at the typical corner showed vcm within 1% only
20 ns after the reference current arrived. The whole-circuit testbench
records its untrimmed figures from 4.0 ns, so the bias must settle within
a few nanoseconds of the supply ramp.

Cause
-----

About 320 um² of nmos gate and 250 um² of pmos gate were charged by
100 uA each, which takes about 15 ns per line.

Fix
---

vcasc and vcmc come from rppd dividers on vcc, which need no reference
current, and the vcm follower is loaded by an rppd instead of a sink. The
nmos line now carries only the diode and one 400 uA sink, which feeds a
pmos diode four units wide, so the pmos line is charged four times faster.

Attempt 2 used 0.5 um channels. The mirrors then settled in time, but
channel-length modulation raised the replica current and the ``ib_*``
outputs by 12 to 15%. Attempt 3 keeps 1 um channels and narrows every
unit (nmos 5 um, pmos 5 um), which holds ``ib_clk`` at 100 to 102 uA and
the replica at 0.88 to 0.91 mA over the corners.

With attempt 3 and a 2 ns supply ramp that carries iref along, the TAS
current is within 3% at 4.6 to 5.3 ns and within 1% at 5.6 ns (slow), 6.5 ns
(typical) and 8.2 ns (fast). The last percent is the thermal time constant
of the npn13G2 self-heating, about 5 ns, not the mirrors.

The design testbench ``biasstart`` was a short deck that no sign-off bench or make target ran,
and it has since been removed. Its figures stand as the
record of those runs; the junction printout of ``whole`` now covers the same devices at every corner.
