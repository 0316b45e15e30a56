Calibration logic timing
========================

The calibration logic ``hoimux_cal`` goes through the kit's OpenROAD flow by ``flow/flow.sh`` (the
``flow`` testbench). With the first calibration timing the block routed with no violation, but its
setup slack was negative at both Liberty corners, so the search could not make one decision in each
1.6 ns period of ``cal_clk`` with real cells. The re-timed loop below meets both corners.

Constraints of the first timing
-------------------------------

The constraints were those of design-review case S1 and were kept as written. ``cmp`` arrives 0.6 ns at
most and 0.3 ns at least after the falling edge of ``cal_clk`` (the comparator's decision time at the
slow and fast corners in the ``detector`` testbench, to 0.85 ``vdd``), and ``trim`` and ``done`` must
reach the pins 0.15 ns after the rising edge. The port delays count from the ``clk`` port, because
the comparator and the trim DAC run on the bench clock ahead of the block's clock tree. Every cell and
net is derated by 5%, and each Liberty corner is timed in its own session.

Attempts on the first timing
----------------------------

Every attempt below kept the constraints and the derate, and kept the cycle behaviour of the search:
the Icarus testbench of ``hoimux_cal`` passes its 326 cases, and Yosys proved each restructured
version equivalent to the first one by induction. Figures are at the slow Liberty corner (1.08 V,
125 C) unless marked.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst setup slack
     - Clock to trim, slow / fast
     - ``cmp`` slack, slow / fast
   * - 1
     - Stock flow on the first RTL
     - -1.250 ns (``cmp`` through the adder)
     - 0.830 ns / not timed
     - -1.250 ns / not timed
   * - 2
     - Both candidate codes worked out ahead, so that ``cmp`` only selects between them, in a block
       that synthesis keeps apart
     - -0.676 ns
     - 0.826 / 0.360 ns
     - -0.333 / -0.006 ns
   * - 3
     - Ports left unbuffered
     - -0.686 ns
     - 0.836 / 0.362 ns
     - -0.252 / +0.034 ns
   * - 4
     - Output registers that drive only their pins
     - -0.612 ns
     - 0.739 / 0.318 ns
     - -0.304 / +0.012 ns
   * - 5
     - Clock tree of the strongest buffer only
     - -0.652 ns
     - 0.618 / 0.275 ns
     - -0.352 / -0.006 ns
   * - 6
     - Step decode registered a cycle early, core area raised from 60 to 80 um square after detailed
       placement failed at 92% utilisation
     - -0.579 ns
     - 0.613 / 0.271 ns
     - -0.372 / -0.011 ns

The last version of the first timing routed with 236 cells and 27 registers, no
routing, antenna or open-net violation, and a hold slack of +0.136 ns (fast) and +0.325 ns (slow). At
the typical Liberty corner (1.2 V, 25 C) the clock-to-trim latency is 0.397 ns.

Cause
-----

One decision a cycle needs, inside 1.6 ns, the comparator's decision time, the path from ``cmp`` to
the code register, the clock-to-trim latency and the settling of the trim DAC and the detector's
filter. At the slow Liberty corner the path from ``cmp`` takes about 0.74 ns (0.22 ns for the input
inverter driving eight loads, 0.33 ns for the select and 0.19 ns of setup), and the clock tree (0.25
ns) plus the register's clock-to-output time (0.32 ns) make 0.57 ns to the pins. With the comparator's
0.6 ns this is 1.9 ns before any settling. A longer clock tree helps the ``cmp`` path by exactly what
it costs the outputs, so no balance of the tree meets both. At the fast corner the clock-to-trim
latency (0.271 ns) still misses the 0.15 ns budget. The plan's 0.15 ns cannot be met by any register
of this library at the slow corner, whose clock-to-output time alone is at least 0.29 ns.

The worst setup path of the last attempt is inside the block, from the code register through the
step adder, the clamp and the select back to the register (-0.579 ns at the slow corner).

Consequence for the calibration
-------------------------------

The whole-circuit testbenches now delay the cosimulated logic to the routed latency of the Liberty
corner of the same process direction, rounded up: 0.615 ns at the slow corner, 0.400 ns at typical
and 0.275 ns at fast. Three project rows hold the flow's latencies to these values. The filter then
has 0.19 to 0.53 ns to settle instead of 0.65 ns. The model shows what this does to the search. Each
figure below is the trimmed code and the crossing duty's distance from 50% after the search, from the
model with the parameters of each corner's block runs (``model`` testbench, extracted core) and the
latency changed alone (``model/tb_calyield.sv`` with five clock offsets, 1 ps step).

.. list-table::
   :header-rows: 1

   * - Latency
     - Typical, +15 / -15 / +7 / -7 mV
     - Slow, +15 / -15 / +7 / -7 mV
     - Fast, +15 / -15 / +7 / -7 mV
   * - 0.150 ns
     - 45 -0.11%, 21 -0.15%, 38 -0.04%, 27 -0.09%
     - 44 -0.03%, 21 -0.11%, 38 -0.07%, 27 -0.07%
     - 45 -0.09%, 20 -0.01%, 38 -0.04%, 27 -0.07%
   * - 0.275 ns
     - 44 +0.01%, 21 -0.15%, 39 -0.17%, 26 +0.03%
     - 44 -0.03%, 21 -0.11%, 39 -0.21%, 27 -0.07%
     - 44 +0.02%, 21 -0.13%, 38 -0.04%, 27 -0.07%
   * - 0.400 ns
     - 47 -0.36%, 18 +0.22%, 39 -0.17%, 26 +0.03%
     - 47 -0.45%, 18 +0.31%, 38 -0.07%, 27 -0.07%
     - 47 -0.32%, 18 +0.22%, 39 -0.15%, 26 +0.04%
   * - 0.615 ns
     - 47 -0.36%, 18 +0.22%, 47 -1.15%, 18 +1.01%
     - 47 -0.45%, 18 +0.31%, 47 -1.32%, 18 +1.18%
     - 47 -0.32%, 18 +0.22%, 47 -1.07%, 18 +0.96%

Between 0.275 and 0.400 ns a code that has not settled turns an early decision, and the redundant
step no longer recovers it. With the latencies that the testbenches apply, the model ends 0.36% (typical),
0.45% (slow) and 0.13% (fast) of duty off at +/-15 mV. At the slow corner's latency the search ends
more than 1% of duty off at clock offsets near 7 mV, which the specification's rows at -15, 0 and
+15 mV do not sample.
``make calyield`` runs the calibration over 1000 clock and detector offsets at each corner with these
latencies: at the slow corner 685 of 1000 trials end more than 0.6% of duty off (worst 1.95%), at the
typical corner 11 (worst 0.69%), and at the fast corner none (worst 0.39%). Every trial settles
within 15.2 ns.

Re-timed loop
-------------

The fix was a change of the plan's calibration timing (section "Detector and calibration timing" of
the architecture, and cases X1 to X6 and Y1 to Y4 of the design review). Every register now loads on
the falling edge of ``cal_clk``, the comparator's own edge, and ``cmp`` reaches the trim pins through
one select between two codes prepared at that edge. The steps became 10 or 11, 7, 5, 3, 2, 2, 1 and 1
codes in eight decisions. The constraints changed with the loop: ``cmp`` crosses ``vdd``/2 0.67 ns at
most and 0.21 ns at least after the falling edge (``decision`` testbench, 100 fF on ``cmp``), and the
trim pins must hold the new code 1.25 ns after the edge, which leaves the filter the 0.24 ns that the
search needs at the slow corner plus 0.1 ns.

Each attempt below was one run of ``flow/flow.sh`` and kept the constraints of its time, the 5%
derate and the behaviour of the search (``make rtl-test`` passed its 383 checks after every change).
Figures are the worst setup slack at the slow Liberty corner and the delays to the pins at that
corner, from the falling edge and from ``cmp``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst setup slack
     - Edge to pins / ``cmp`` to pins
   * - 7
     - Falling-edge registers, eight sums a period ahead of a code register, select at the pins
     - -0.750 ns (code register through the adder)
     - 1.47 / 0.87 ns
   * - 8
     - ``cmp`` drives its loads without a buffer tree, the code register takes the pins' code
     - -0.418 ns (adder)
     - 1.35 / 0.52 ns
   * - 9
     - The select holds its own copies of the two codes, and the sums start from them
     - -0.194 ns (adder)
     - 1.06 / 0.36 ns
   * - 10
     - Synthesis aimed at 500 ps and repair at 0.1 ns of margin
     - -0.154 ns (adder)
     -
   * - 11
     - Each adder split into halves with the upper half prepared for both carries
     - -0.768 ns (synthesis rebuilt the adder deeper)
     -
   * - 12
     - Two banks of up and down, each holding its sums for two periods
     - -0.328 ns (select by bank through a buffer tree)
     - 1.09 / 0.35 ns
   * - 13
     - Copies of the bank and previous-decision registers
     - global routing congested at 60% density
     -
   * - 14
     - Placement density 45%
     - -1.354 ns (synthesis shared the adders behind the previous decision)
     - 1.10 / 0.59 ns
   * - 15
     - The adders of each bank kept in a module of their own
     - -0.112 ns (``done`` through the load enable)
     - 1.02 / 0.46 ns
   * - 16
     - Loading without ``done``, ``cmp`` buffered once for the search
     - -0.476 ns (synthesis put ``cmp`` ahead of the other selects)
     - 1.10 / 0.39 ns
   * - 17
     - The select by ``cmp`` kept in a module of its own, so that it comes last
     - -0.133 ns (previous decision through a buffer tree)
     - 1.08 / 0.42 ns
   * - 18
     - Four copies of the bank and previous-decision registers
     - -0.038 ns (bank through the load enable)
     - 1.07 / 0.41 ns
   * - 19
     - The synchronised release resets the search instead of enabling it
     - -0.045 ns (bank into the bank registers)
     - 1.03 / 0.41 ns
   * - 20
     - Each bank selects its own candidates for itself
     - -0.130 ns (previous decision through three buffers)
     - 1.03 / 0.46 ns
   * - 21
     - The copies of the bank and the previous decision as modules of their own, which synthesis
       cannot merge, and repair at 0.2 ns of margin
     - +0.055 ns
     - 1.04 / 0.42 ns

Status
------

Attempt 21 is the logic in ``rtl/hoimux_cal.sv`` and ``rtl/hoimux_cal_search.sv``. It routes with 1130
cells and 85 registers and no routing, antenna or open-net violation. Its worst setup slack is
+0.055 ns at the slow Liberty corner and +0.384 ns at the fast one, and its worst hold slack +0.133 ns
(fast), so the rows ``flow_setup_slack`` and ``flow_hold_slack`` are met. From the falling edge the
candidates reach the pins after 1.04, 0.67 and 0.46 ns and ``cmp`` after 0.42, 0.28 and 0.20 ns at the
slow, typical and fast Liberty corners, and the routed load on ``cmp`` is 51 fF. The whole-circuit
testbenches apply 1.15 and 0.45 ns at the slow corner and 0.75 and 0.30 ns at the typical and
analog fast corners, and the rows ``routed_*`` hold the flow to them. The slack at the slow corner
depends on how synthesis and placement treat the copies of the registers that select the
candidates, and moved by about 0.1 ns between runs that changed only the flow's settings.
