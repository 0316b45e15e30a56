Clock buffer bias after the supply ramp
=======================================

What was seen
-------------

The ``clockchain`` testbench now ramps both supplies over 1 ns, as the
whole-circuit testbench does, and records from 4.0 ns. With the first cut's
bias reference, the sink gate line of the clock buffer (the ``bias`` pin)
had reached only 0.57 V of its 1.17 V at 5 ns (typical), so every tail and
sink was still far below its current when the untrimmed record starts.

Cause
-----

The 100 uA from ``ib_clk`` charged about 1.2 mm of hv nmos gate plus a
0.6 pF ``cap_cmim``, roughly 2 pF, which takes about 20 ns.

Fix
---

Attempt 1 keeps the 100 uA diode on the pin and mirrors it tenfold into an
hv pmos diode, whose 1 mA copy feeds a second nmos diode of ten units that
holds the sink line. The ``cap_cmim`` is removed. The pin now sees only two
small gates, and the sink line is charged by 1 mA. Every current still
comes from ``iref``, so with ``iref`` absent the buffer carries no current.
The two extra branches draw 2 mA from vcc.

Results
-------

The testbench prints the time at which the 50 ps average of each mirror line
last lies more than 1 mV from its final value, counted from the start of the
supply ramp:

=================== ======= ======= =======
Line                typical slow    fast
=================== ======= ======= =======
``ib_clk``          3.55 ns 3.65 ns 3.7 ns
``ib_dac``          4.1 ns  4.15 ns 4.1 ns
=================== ======= ======= =======

The ``ib_dac`` line (the trim DAC pin) is judged before the first code change
at 4.2 ns, with its value there as the final one. It settles within 1 mV
about 0.1 ns after the untrimmed record starts. Note that code 100000 steers
40 units into each rail, so a late unit current changes only the common-mode
current during the untrimmed record, and the first code change of the search is at 8.4 ns. In a
separate run at the typical corner the bias cell's own pmos line settled to
1 mV at 3.5 ns.
