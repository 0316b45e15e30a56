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

Attempt 6 used a 12 um tail and 16/0.2 um latch PMOS. In sample 16 at the slow corner every
decision was resolved when it was read, and its offset was 0.126%. Over 30 samples its 3-sigma
offset was 0.184% (typical), 0.252% (slow) and 0.254% (fast). Its decision time was then taken at
the first output inverter ``r2``, from a DC operating point, half a trim step above the trip point:
367 ps (typical), 547 ps (slow) and 317 ps (fast) without mismatch, and up to 610 ps over the slow
samples. The second inverter, the NAND latch and the output buffer added 0.1 to 0.2 ns before
``cmp``. At the slow corner the latch NMOS and PMOS together have only about 0.1 V of overdrive at
the metastable point on 1.14 V, so the comparator regenerates slowly there.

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

Attempt 8
---------

After Attempt 7, ``detstart`` gave a ``sa_gate_margin_v`` of -25 mV at the fast corner, with both
input gates at 1.285 V, while the typical and slow corners stayed positive. With ``iref`` absent the
tap sits at 0.4 of vcc - VBE, 1.10 V at the fast corner, and the comparator has no input
difference, so both outputs fall to ground on every decision. The wider reset of Attempt 7 then
recharges ``x1``, ``x2`` and the tail node to about 0.62 V within 0.2 ns, and that charge, coupled
through the gate capacitance of the wide input pair, lifted both taps up to 0.19 V above their mean
behind the 860 ohm of the divider.

The divider is now 1.07 kohm over 0.72 kohm, the same ratio and the same resistor areas, so the tap
resistance is 430 ohm and the same kick lifts the taps less and decays twice as fast. The followers
carry twice the current, and their shared collector resistor is halved to 98 ohm, which keeps their
VCE where it was. The input gates then reached 1.212 V at the fast corner (``detstart``, schematic),
and every junction figure of ``detstart`` stays inside its limit.

Attempt 9
---------

A transient with two decisions shows the slow corner as the search sees it. The first decision is
taken 6 mV below the trip point, and the second half a trim step above it, after a full reset
phase. With Attempt 7 at the slow corner, without mismatch, ``ck`` reached vdd/2 104 ps after the
falling edge of ``cal_clk``, the losing output 323 ps after it and ``r2`` 553 ps after it, and
``cmp`` had not moved 0.8 ns after the edge. At the typical corner ``cmp`` reached 0.85 vdd after
675 ps. The bisection of the ``detector`` testbench at the slow corner read several decisions
between the rails and put the trip point at -0.117%.

Three things added up. The clock inverter took about 100 ps to swing ``ck``, which drives the
tail, both resets and the equalizer, and ``vdl`` sagged by 45 mV under the logic current. The latch
regenerates with a time constant near 60 ps at the slow corner, because both latch devices sit
near threshold at the metastable point. The path after the StrongARM had five stages (an inverter,
a second inverter, two NAND gates and the buffer), each about 70 ps at the slow corner on ``vdl``.

The fix keeps the StrongARM core and changes what surrounds it.

* The clock inverter is 4/8 um, and the ``vdl`` divider draws 0.4 mA (150 ohm over 2.85 kohm).
* The reset PMOS are 4 um and the equalizer 2 um, which load the outputs less and lift them less
  when ``ck`` rises. Without mismatch the outputs still return to within 26 mV of ``vdl`` and
  within 2 mV of each other at the end of every reset phase at every corner.
* Each output inverter (1/4 um) pulls one side of a cross-coupled pair low through an NMOS about
  twice as strong as the PMOS it overpowers, and ``cmp`` is a node of that pair. A rising ``cmp``
  now takes two stages after ``r2``, and a falling ``cmp`` one stage after ``r1``. A partial rise of
  the winning inverter during the dip is undone, because the losing side always ends high.

Three other changes were tried without mismatch at the slow corner and not kept. A 0.3 um latch
NMOS was 20 ps slower, and a 16 um tail was 12 ps faster but risks the failure of Attempt 5. Output
inverters with a 2 um NMOS were 8 ps slower than the 1 um ones. In the same transient the losing
output now reaches vdd/2 240 ps after the edge at the slow corner, and ``cmp`` reaches 0.85 vdd after
557 ps on the way up and 541 ps on the way down.

Attempt 10
----------

The ``detector`` testbench took about 24 s of CPU per run, and the sign-off runs it 90 times. The
cell had 105 npn13G2, which also slow every whole-circuit run.

The input pair keeps its 32 instances per side, because the kit gives every npn13G2 instance its
own 10% area spread whatever its Nx. The tail mirror is now four Nx=8 devices and each cascode one
Nx=8 device, since their spread only moves the tail current or alpha. The followers are four Nx=2
devices per side. Their VBE mismatch enters the comparator divided by the preamplifier gain, and
halving the count adds about 1.5% to the offset sigma by estimate. The cell now has 79 npn13G2.

The testbench bisects 7 times over +-7.5 mV of clock offset (+-0.6% of duty, the specification's
limit) to 0.117 mV, instead of 8 times over +-15 mV. The clock falls at 0.15 ns instead of 0.75 ns,
a whole number of 20 GHz periods later as before, and each run ends at 0.92 ns. Without mismatch at
the typical corner, edges at 0.25, 0.45 and 0.75 ns gave the same trip point (0.0047%). A largest
time step of 5 ps moved it by -0.6 mV, so 2.5 ps is kept, and 1.25 ps gave the same result as
2.5 ps.

Attempt 11
----------

Over 30 samples at the fast corner, sample 25 printed no ``decision_ps``. Its trip point from a DC
operating point is +0.042%, but half a step above it, after the decision 6 mV below, the comparator
decided low again. At the end of the reset phase its outputs differed by 1.2 mV and ``x1`` and
``x2`` by 4 mV, in the direction of the previous decision, so the 2 um equalizer of Attempt 9 left
more than half a step of memory in that sample.

A 4 um equalizer, as in Attempt 7, brought ``cmp`` up 420 ps after the edge in sample 25. Over 30
samples every sample at every corner then gave a ``decision_ps`` (410 to 430 ps typical, 567 to
592 ps slow, 327 to 422 ps fast), and the 3-sigma offsets moved by less than 0.003%. With it,
however, ``detstart`` stopped on a too small time step in the input pair at the typical and fast
corners, 0.41 to 0.48 us into the runs without bias, and neither a junction gmin of 1e-10 S nor a
largest step of 50 ps got past it. The 2 um equalizer was kept for a first run, so that every
``detstart`` run completed, and the memory of sample 25 at the fast corner was left open.

Attempt 12
----------

The equalizer is now 3 um in two fingers. Over 30 samples every sample at every corner gives a
``decision_ps`` (sample 25 at the fast corner included), the 3-sigma offsets are those of the 2 um
equalizer within 0.001%, and ``detstart`` completes at every corner with the margins below.

Results
-------

The percentages of this note refer the trip point to duty with the slope of the testbench's
0.4 V sine (0.080% per mV). The clock at the quad moves 0.12 to 0.14% of duty per mV of its mean,
so the detector offsets below are 1.5 to 1.7 times larger in the duty of the real clock, and half a
trim step is 0.36 to 0.39 mV rather than 0.628 mV.

The ``detector`` testbench bisects the trip point from a DC operating point, as before. It then
runs one transient with two decisions and prints ``decision_ps``, the time from the falling edge of
``cal_clk`` at vdd/2 to ``cmp`` at 0.85 vdd, about 0.1 vdd below its high level. The first decision
is taken 6 mV below the trip point, and the input moves to half a trim step above the trip point
0.3 ns later, 1.3 ns before the second edge. One trim step is about 0.1% of duty, and the duty of
the clock is 50% + asin(voff / 0.4 V) / pi, so half a step is 0.628 mV of ``voff``. ``cmp`` must
rise, and the outputs must have recovered from the opposite decision. The run prints no
``decision_ps`` if ``cmp`` was not low before the edge or does not rise within 0.75 ns.

.. list-table:: ``detector`` testbench without mismatch, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - ``offset_pct``
     - -0.005%
     - 0.005%
     - -0.005%
   * - ``decision_ps``
     - 420 ps
     - 567 ps
     - 342 ps
   * - ``sa_gate_max_v``
     - 0.830 V
     - 0.739 V
     - 0.930 V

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
     - 0.062%
     - -0.197%
     - 0.177%
     - 407 to 427 ps
   * - slow
     - -0.007%
     - 0.054%
     - -0.168%
     - 0.153%
     - 562 to 587 ps
   * - fast
     - -0.016%
     - 0.082%
     - -0.263%
     - 0.231%
     - 325 to 450 ps

Every sample brings ``cmp`` to 0.85 vdd within 0.6 ns, and the logic reads it 0.8 ns after the
edge. The slow corner no longer reads unresolved decisions half a step from the trip point, and its
3-sigma offset fell from 0.226% to 0.168%. At the typical and fast
corners the 3-sigma offset is 0.197% and 0.263%, about 6% more than the 0.185% and 0.248% of
Attempt 7. The follower merge of Attempt 10 explains about 1.5% of that by estimate. The rest was
not traced, and runs with one device group's mismatch at a time are the next step. Note that a
30-sample sigma carries about 13% of sampling error, and that removing devices draws the mismatch
of every later device anew.

.. list-table:: ``detstart``, both supply orders, ``iref`` absent, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - ``sa_gate_max_v``
     - 1.104 V
     - 0.999 V
     - 1.217 V
   * - ``sa_gate_margin_v``
     - 0.096 V
     - 0.141 V
     - 0.043 V

A ``detector`` run without mismatch takes 12.6 s of CPU at the typical corner, against 32.8 s for
Attempt 7 on the same machine and load. A ``detstart`` run takes about 280 s at the fast corner,
against 330 s.
