Trim DAC settling after a code change
=====================================

What was seen
-------------

In the ``clockchain`` testbench at the typical corner, the duty cycle read in
each trim-code window did not follow the code. Code 48 read like code 32, and
code 32 after code 16 read like code 16. The unit gate line ``nref`` moved by
up to 16 mV after each code change.

Cause
-----

Three faults added up:

- At code 0 the ``railp`` cascode carried no current, so the rail floated up
  to about 1.0 V and had to be discharged by the few units switched onto it
  next.
- The unit sources sat in weak inversion with about 2 pF of gate on ``nref``,
  so every drain kick disturbed the current by tens of percent and recovered
  with a time constant near 1 ns.
- With weak driver pull-downs (tried to make the switches make before they
  break), the bit-5 switch gates took nanoseconds to fall.

Fix
---

Attempt 1 made the driver pull-downs weak and added a 0.6 pF ``cap_cmim`` on
``nref``. The kicks stayed.

Attempt 2 added one always-on keep-alive unit on each rail (plus the
half-scale unit on ``outn``), shortened the units to w=1u l=0.5u and removed
the ``cap_cmim``. The kicks fell, but bit 5 still switched late.

Attempt 3 gave every driver a 0.5 um pull-down and a 2 um pull-up. The
duty then follows the code monotonically, with 600 ps windows of which the
first 400 ps are settling.

Attempt 4 measured the settling on its own, with the DAC driving 48 ohm
rppd loads from an ideal 100 uA reference and codes stepped 32, 0, 16, 48, 63
every 2 ns. Bit 5 still needed about 0.4 ns to switch, because its 0.5 um
pull-down discharged a 32 um switch gate, and after each step the output
crept back by up to 0.9 LSB with a time constant near 0.5 ns. The creep came
from the cascode of the rail that lost current. At code 0 or 63 that rail
kept one or two units, 12.5 or 25 uA, and its source node settled in about
1 ns in deep weak inversion.

The drivers now scale with their switch (bit 5: 4 um pull-down, 16 um
pull-up; bit 4: 2 um and 8 um; bit 3: 1 um and 4 um), still with the
pull-up the stronger, and eight keep-alive units flow into each rail (nine
into ``railn``), so neither cascode drops below 67 uA.

Error after each step in LSB, worst of the four steps:

========== ============== ============== ==============
After      typical        slow           fast
========== ============== ============== ==============
200 ps     22 -> 7.7      29 -> 5.3      26 -> 10.6
400 ps     1.8 -> 0.35    15 -> 0.14     2.5 -> 0.69
600 ps     0.73 -> 0.30   1.5 -> 0.39    0.57 -> 0.19
1000 ps    0.70 -> 0.20   0.79 -> 0.23   0.62 -> 0.18
========== ============== ============== ==============

The figures before the arrow are the Attempt 3 cell with the same loads.
The ``clockchain`` testbench also prints ``trim_settle_ps``, the time after
each code change at offset 0 from which every 50 ps average of the summing
taps stays within half an LSB of the last average of its 600 ps window. It
reads 450 ps at all three corners, well inside the 1.6 ns decision period.
Note that the last average is itself still within a few tenths of an LSB of
its final value.
