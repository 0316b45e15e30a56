Detector start-up and junction limits
=====================================

What was seen
-------------

The whole-circuit testbench takes junction extremes from 4.0 ns, after a
1 ns supply ramp. In the detector it found a base-collector forward bias of
0.78 V (slow) and 0.59 V (fast) on the preamplifier inputs, 1.99 V (slow)
and 1.87 V (fast) across the cascodes, which have a high-impedance base
and a 1.4 V limit, and 1.85 V across the followers at the slow corner.

The same was seen in the detector alone. The biased part of ``detstart``
ramps vcc, vdd and the 100 uA together in 1 ns, feeds the clock at the
whole circuit's common mode (vcc - 1.17 V slow, vcc - 1.2 V typical,
vcc - 1.28 V fast) with a differential mean of 0 and +-60 mV, and takes the
extremes from 4.0 ns. With the first cut at the slow corner it gave
0.84 V of forward bias on the inputs, 2.18 V across the cascodes and
1.95 V across the followers. The cascode base was still 0.5 V below its
final level at 8 ns.

Cause
-----

Two things add up.

* The cascode base sat behind 4.3 kohm and 1 pF and was pulled down by a
  mirrored current, and the tail came from a 264 um x 1 um hv NMOS whose
  gate line the 100 uA charges in several nanoseconds. Until both settle,
  the cascodes and the input pair saturate.
* In steady state the stack has no room for a fully steered tail. The
  balanced load drop is about 0.75 V, so one output falls 1.5 V when the
  whole tail flows on one side. The followers then see 2.4 V, and the
  cascode base-collector junction about 1 V of forward bias. A 60 mV
  differential mean (4.8% of duty at the detector input) steers the tail
  almost fully. The untrimmed clock and the first search steps reach this.

Fix
---

Attempt 1 changed the bias and the output stage of the preamplifier.

* The tail mirror is bipolar: a reference diode with 2 kohm of emitter
  degeneration and eight Nx=4 devices over 61 ohm. Its base line is about
  100 fF, so it follows the bias input within 1 ns. Its VCE stays under
  1.4 V at the fast corner, where the tail node is highest.
* The cascode base comes from an rppd divider on vcc, compensated by
  cap_cmim in the same ratio, so it is at its level from the first moment
  of the ramp and needs no bias current.
* Each load got two diode-connected npn13G2 clamps to vcc, so that an
  output could fall only one VBE.
* The followers share a 195 ohm collector resistor, which keeps their VCE
  under 1.8 V with one output low, while the high output stays within
  0.2 V of their collectors.

With a 448 ohm load the junction extremes at +-60 mV were within every
limit at all three corners, and the cascode base was within 8 mV of its
final level 2 ns after the ramp. The clamps, however, idle at almost no
current, and with them the operating point failed in mismatch samples of
the ``detector`` testbench: 2 of 30 at the typical corner and 23 of 30 at
the fast corner, even with a shunt on every node. A 45 ohm resistor in
series with each clamp did not cure it.

Attempt 2 removed the clamps. The load is now 309 ohm, a balanced drop of
0.5 V at the slow corner, so that a fully steered tail, which pulls one
output down by twice that, still leaves the cascodes and the input pair
within 0.4 V of forward bias. The cascode base divider is 1.54 kohm over
6.71 kohm (0.81 vcc), with 1.0 pF and 0.23 pF. The smaller drop costs
gain, see the note on the preamplifier gain.

The results below are from ``detstart`` (biased part). They were run
before the 60 fF output capacitors of the settling note were added, which
change no DC level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - ``junction_vbc_forward_max_v``
     - 0.4 V
     - 0.297 V
     - 0.336 V
     - 0.185 V
   * - ``junction_vce_highz_max_v`` (cascodes, tail mirror)
     - 1.4 V
     - 1.297 V
     - 1.316 V
     - 1.316 V
   * - ``junction_vce_lowz_max_v`` (input pair, followers)
     - 1.8 V
     - 1.397 V
     - 1.533 V
     - 1.222 V
   * - ``bias_settle_ns`` (load drop and cascode base within 1%)
     - about 3 ns
     - 1.67 ns
     - 2.18 ns
     - 1.87 ns

Note that the whole-circuit junction printout lists its high-impedance
devices by name, and the new tail mirror devices (``XQT1`` to ``XQT8``)
are not on that list yet, so it will judge them against 1.8 V.
