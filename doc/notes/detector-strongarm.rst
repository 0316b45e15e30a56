Detector StrongARM comparator
=============================

What was seen
-------------

The specification names a StrongARM comparator after the preamplifier, and the landed detector
had a double-tail comparator instead. Its 3-sigma offset over 30 mismatch samples was 0.482% of duty
at the fast corner (``detector``, schematic), so the locked goal on the residual plus the detector
offset missed 0.6% by 0.011%. The preamplifier gain at the fast corner is 12.9, and with the
divider at 0.28 the comparator's own offset counted for a large part of the spread.

Cause
-----

The first StrongARM of this detector was a PMOS-input latch that stacked four devices on 1.14 V
at the slow corner and did not resolve in time (see the notes on gate levels and on the systematic
offset). DC operating-point runs of the double-tail version at the fast corner, with one kind of
mismatch switched on at a time (30 seeds, schematic), put 0.94 mV at the detector input down to
the npn13G2 devices and 1.03 mV to the rppd resistors, most of it to the ratio of the divider
into the 1.2 V domain. The comparator made up the rest of the 1.9 mV sigma.

Fix
---

Attempt 1 was an NMOS-input StrongARM with 16/0.5 um inputs, 4 um latch devices and a NAND latch
on its outputs. In a deck of the comparator alone (ideal inputs behind 700 ohm, fast corner,
20 mismatch samples, schematic, not kept in the project) its offset was 7.1 mV at the comparator
input. The winning output dips to about vdd/2 before it recovers, so the NAND latch half-switched
on every decision, and its state loaded the two outputs unequally. With a skewed NAND latch a
4 mV input was decided the wrong way.

Attempt 2 put an inverter with a low threshold on each output, in front of a NOR latch. Both
inverters start every decision from the same state, and the winner's dip no longer reaches the
latch. The offset of the comparator alone was still 7.5 mV. Runs with the mismatch of one device
group at a time (16 samples each) gave 5.0 mV from the latch NMOS, 2.5 mV from the latch PMOS and
2.4 mV from the input pair. With a reset on the inner nodes ``x1`` and ``x2`` the latch NMOS turn
on when those nodes fall one threshold below the outputs, so their threshold mismatch set the
moment each output started to fall.

Attempt 3 removed the inner resets and made the input pair 64/0.25 um (16 um²) at a low
overdrive, with an 8 um tail. The divider tap rose from 0.28 to 0.40, which raises the gain from
the detector input to the comparator to 6.43 (typical), 7.52 (slow) and 5.08 (fast) in DC
operating-point runs with a 1 mV offset. The divider resistors and the preamplifier loads are now
8 um wide, so that their ratio errors shrink. Over 30 mismatch samples at the fast corner the
offset was -0.001% +- 0.062% (sigma) (``detector``, schematic).

Attempt 4 moved the clock, reset and output stages to a rail below vdd (see the note on the
overshoot of sg13_lv gates) and widened the tail to 16 um for speed. At the slow corner 17 of 30
samples then gave no decision time, and sample 2 read 1.1% of duty. Its NOR latch pulled ``qb``
up through two PMOS in series on 1.0 V, 0.3 ns slower than the opposite decision, and ``cmp`` had
not switched when it was read.

Attempt 5 drives a NAND latch from a second pair of inverters, so that each latch output is set
through a single PMOS, and raises the logic rail to 0.95 vdd. Over 30 samples at the slow corner
the worst was then 0.323% of duty. Sample 16 read 0.312%, and in it ``cmp`` settled between the
rails for inputs up to 7.5 mV: with a 16 um tail and 8/0.2 um latch PMOS the latch did not
regenerate against the input pair current. In that sample a 24/0.2 um latch PMOS gave 0.70%,
because it acts before the input pair has built up a difference, and an 8 um tail gave 0.05% but
left ``cmp`` unresolved 0.75 ns after the edge at 0.9 mV.

Attempt 6 is the design in ``spice/detector.sp``: a 12 um tail and 16/0.2 um latch PMOS. In sample
16 at the slow corner every decision is resolved when it is read, and its offset is 0.126%.

The decision time is taken half a trim step from the trip point. One trim step is about 0.1% of
duty. In the ``detector`` testbench the duty of the clock is 50% + asin(voff / 0.4 V) / pi, so
near the null 1 mV of ``voff`` is 0.0796% of duty and half a step (0.05%) is 0.628 mV. At the slow
corner that is 4.7 mV at the comparator input. The testbench prints ``decision_ps`` from the
falling edge of ``cal_clk`` at vdd/2 to the rising output inverter ``r2`` at vdd/2, because ``cmp``
only moves when the latch held the other decision. The second inverter, the NAND latch and the
output buffer add 0.1 to 0.2 ns to ``cmp`` at the slow corner.

.. list-table:: ``detector`` testbench without mismatch, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - ``offset_pct``
     - 0.005%
     - -0.023%
     - -0.005%
   * - ``decision_ps``
     - 367 ps
     - 547 ps
     - 317 ps
   * - ``sa_gate_max_v``
     - 0.851 V
     - 0.761 V
     - 0.949 V

.. list-table:: ``detector`` testbench, 30 mismatch samples, default seed, schematic
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - ``decision_ps``
   * - typical
     - -0.010%
     - 0.058%
     - -0.184%
     - 0.165%
     - 362 to 387 ps
   * - slow
     - -0.007%
     - 0.082%
     - -0.252%
     - 0.239%
     - 422 to 610 ps (28 samples)
   * - fast
     - -0.021%
     - 0.078%
     - -0.254%
     - 0.213%
     - 300 to 325 ps

At the slow corner the comparator still regenerates slowly, because the latch NMOS and PMOS
together have only about 0.1 V of overdrive at the metastable point on 1.14 V. Without mismatch,
inputs under about 0.5 mV at the detector (3.7 mV at the comparator) leave ``cmp`` between the
rails when it is read, which moves the trip point by -0.023%. In samples 27 and 28 the readings
near the trip point are not monotonic over about 1 mV, and the decision half a step above the
trip point had not reached ``r2`` by the end of the run, so those samples print no
``decision_ps``. That span is under one code, inside the two codes that the redundant step of
the search recovers.

Attempt 7
---------

The first whole-circuit runs with Attempt 6 (``image``, typical, +15 and -15 mV, extracted core)
ended at trim code 0 or 63 with ``cmp`` stuck at one level from the first decision on. The
``detector`` testbench starts every decision from a DC operating point, where the 1 um reset PMOS
has all the time it needs. In a running transient it must recharge the losing output together with
``x1``, the tail node and ``x2`` through the latch NMOS and the wide input pair, about 300 fF, within
the 0.8 ns reset phase, and a 3-ns debug run of the whole circuit showed the output at 0.1 V at the
end of the reset. The next decision then repeated the last one.

The reset PMOS are now 6 um, and a 4 um PMOS between ``o1`` and ``o2`` equalizes the two outputs
during the reset, so that a partly recharged pair still starts the next decision balanced. The same
debug run then showed both outputs at 0.95 V, equal within 5 mV, at the end of every reset. Over 30
samples at the typical corner the 3-sigma offset is -0.185% and +0.167% (``detector``, schematic),
as before. The whole-circuit ``image`` and ``whole`` rows now exercise the recovery at every corner,
because every decision of the search follows one of the other sign or of the same sign.
