Calibration logic timing
========================

The calibration logic ``hoimux_cal`` goes through the kit's OpenROAD flow by ``flow/flow.sh`` (the
``flow`` testbench). The block routes with no violation, and its hold slack is positive at both
Liberty corners, but its setup slack is negative at both, so the search cannot make one decision in
each 1.6 ns period of ``cal_clk`` with real cells.

Constraints
-----------

The constraints are those of design-review case S1 and are kept as written. ``cmp`` arrives 0.6 ns at
most and 0.3 ns at least after the falling edge of ``cal_clk`` (the comparator's decision time at the
slow and fast corners in the ``detector`` testbench, to 0.85 ``vdd``), and ``trim`` and ``done`` must
reach the pins 0.15 ns after the rising edge. The port delays count from the ``clk`` port, because
the comparator and the trim DAC run on the bench clock ahead of the block's clock tree. Every cell and
net is derated by 5%, and each Liberty corner is timed in its own session.

Attempts
--------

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

The last version is the one in ``rtl/hoimux_cal.sv``. It routes with 236 cells and 27 registers, no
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

Status and next step
--------------------

The rows ``flow_violations`` and ``flow_hold_slack`` are met. ``flow_setup_slack`` is not: its best
figure is -0.579 ns, after six attempts, and it stays in ``signoff/pending``. Its cause is the plan's
per-cycle timing, not the block's implementation, so the next step is a change of the calibration
timing, reviewed like any change of the plan. The options worked through so far:

- A decision every two cycles gives the filter about 1 ns and the ``cmp`` path a full period, but
  seven decisions then take 27 ns, over the specification's 20 ns.
- A comparator that hands the logic a dual-rail decision, with the code register loaded by the
  decision itself rather than by the clock, removes the wait for the rising edge, but needs a
  self-timed capture that the flow and the cosimulation must both cover.
- Candidate codes registered ahead and selected at the trim drivers by the comparator's latched
  output, as the design review proposes (W1), leave only the comparator and the path from ``cmp``
  through the select to the pins in the loop. The registers then load on the falling edge, when the
  comparator fires and before its decision changes, and need the four codes two decisions ahead so
  that ``cmp`` only selects. At the slow Liberty corner the path from ``cmp`` to the pins is about
  0.6 ns (input buffer, select and output), so the filter would get about 0.4 ns after a 0.6 ns
  decision, against 0.65 ns planned, and the candidate registers change the select's inputs while
  ``cmp`` still holds the previous decision, which shows as a short wrong code at the trim DAC. This
  estimate comes from the Liberty delays quoted above, not from a routed block.
