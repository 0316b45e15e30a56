Architecture
============

hoimux interleaves two 8-bit 20 GS/s DACs into one 40 GS/s output on IHP SG13G2. Each DAC drives an
emitter-degenerated transadmittance stage (TAS). A current-switch quad, clocked at 20 GHz, steers the
current of TAS1 to the output common-base stage (CBS) while ``clk_selp`` is high and to a dummy CBS
while it is low, and TAS2 the other way round. The output CBS collectors drive the two 50 ohm lines,
back-terminated on chip by 50 ohm rsil resistors to ``vcc``. Any duty-cycle error at the quad leaves a
residue of the image at f_clk - f_l, so a duty-cycle detector watches the final clock, and a
successive-approximation search sets a 6-bit trim DAC at start-up. The trim DAC injects a differential
current into taps of the stage-2 loads of the clock buffer, at the input of its final stage.

::

   in1p/n --[TAS1]--+                        +--[out CBS]-- outp/outn -- 50 ohm lines
                    +--[selector quad]-------+
   in2p/n --[TAS2]--+        ^               +--[dummy CBS]-- rsil dummy loads
                             | clk_selp/n (balanced taps)
   clkp/n --[CML 1 + EF]--[CML 2]--[CML 3]--[final EF]------------+
                ^ trim current (stage-2 load taps, stage-3 input)  |
       [6-bit trim DAC] <-- trim[5:0] -- [SAR logic] <-- cmp -- [duty-cycle detector]
                                              ^ cal_clk 625 MHz, rst_n

Cells
-----

Every cell is one hand-written SPICE subcircuit in ``spice/``. The drawn core is a leaf, so its layout
replaces exactly the devices that it draws.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ``tas`` (two)
     - rsil 50 ohm input termination per side to ``vcm``, npn13G2 pair of five separate Nx=2
       instances per side, 26.8 ohm rppd degeneration to ground per side, no tail source
       (pseudo-differential), 9 mA per side
     - ``inp inn vcm outp outn vcc gnd``
   * - ``core`` (drawn, ``layout/core.tcl``)
     - selector quad (eight switches of eight separate Nx=1 instances each, in a common-centroid
       array), output CBS pair and dummy CBS pair (eight Nx=1 instances per device), final emitter
       followers (24 Nx=1 instances per side, 15 mA per side), 4 ohm rsil clock taps to the quad
       bases through equal metal trees
     - ``clkp clkn clk_selp clk_seln ef_sinkp ef_sinkn i1p i1n i2p i2n vcasc outp outn dump_p dump_n
       vcc gnd``
   * - ``clkbuf``
     - rsil 50 ohm input termination per side to ``vcmc``; stage 1 (4 mA, 100 ohm rppd emitter
       degeneration and 100 ohm rppd loads per side under a shared 30 ohm resistor) with 2 mA
       followers; stage 2 (10 mA, 40 ohm degeneration per side with a 0.2 pF ``cap_cmim`` between
       the emitters, 51 ohm loads split into a 43 ohm rsil tap and 8 ohm of rppd, the trim taps
       ``trimp``/``trimn`` at the tap point, under a shared 45 ohm resistor that drops them about
       0.5 V below ``vcc``), driving stage 3 directly; stage 3 (10 mA, 50 ohm loads); separate Nx=1
       instances per side, four in stage 1, eight in the followers and in stage 2, ten in stage 3;
       stage-3 common-mode control; sg13_hv NMOS tails and sinks, including the 15 mA sinks of the
       final followers behind 41 ohm; a 1 mA copy of the 100 uA bias that charges the sink gate line
     - ``inp inn vcmc trimp trimn outp outn ef_sinkp ef_sinkn vcc gnd bias``
   * - ``trimdac``
     - 6-bit binary-weighted current DAC: sg13_lv unit sources of 12.5 uA (1.5 um per unit), sg13_lv switch pairs, two
       sg13_hv cascodes, sg13_lv drivers on ``vdd``; 8 always-on units per output (9 on ``outn``) so
       that code 100000 gives zero differential current
     - ``trim5 trim4 trim3 trim2 trim1 trim0 outp outn vcc vdd gnd bias``
   * - ``detector``
     - two-pole RC low-pass (150 ohm and 0.4 pF, then 200 ohm into the preamplifier input) on each
       final clock phase, cascoded npn13G2 preamplifier (32 instances per input, common-centroid,
       309 ohm loads) on a bipolar tail mirror, cascode base from a capacitively compensated divider
       at 0.81 ``vcc``, four Nx=2 emitter followers per side, an rppd divider at 0.40 into the 1.2 V
       domain (430 ohm at the tap), an NMOS-input StrongARM on ``vdd`` (sg13_lv, 16 um² inputs),
       output inverters that set a cross-coupled pair holding ``cmp``, and a clock inverter on a
       rail at 0.95 ``vdd``
     - ``clk_selp clk_seln cal_clk cmp vcc vdd gnd bias``
   * - ``bias``
     - 100 uA reference mirror, 100 uA sources into each ``bias`` pin, TAS replica and follower for
       ``vcm``, an Nx=8 follower from ``vcc`` for ``vcmc`` (one VBE below ``vcc``), an rppd divider for
       ``vcasc``
     - ``iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd gnd``
   * - ``hoimux`` (top)
     - instances, 50 ohm rsil back termination, 25 ohm rsil dummy loads, estimated wire loads between
       cells
     - see below

The calibration logic ``hoimux_cal`` (SystemVerilog) takes ``clk rst_n cmp`` and gives ``trim[5:0]
done``. In a bench it joins ngspice through ``d_cosim`` and Verilator, behind a wrapper with one input
vector and one output vector, with every bridge set explicitly.

.. list-table::
   :header-rows: 1

   * - Top port
     - Direction
     - Level
     - Use
   * - ``vcc``, ``vdd``, ``gnd``
     - supply
     - 3.3 V, 1.2 V, 0
     - analog rail, CMOS rail, ground and substrate
   * - ``iref``
     - in
     - 100 uA
     - bench reference current into the pin
   * - ``in1p in1n in2p in2n``
     - in
     - 0.7 Vppd full scale at the pins
     - DAC1 and DAC2, 50 ohm per side on chip
   * - ``vcm``, ``vcmc``
     - out
     - about 1.1 V and ``vcc`` - 0.8 V
     - termination taps, which the DC-coupled bench sources follow
   * - ``clkp clkn``
     - in
     - 0.6 Vppd at the pins, 20 GHz
     - clock, 50 ohm per side on chip
   * - ``outp outn``
     - out
     - 0.4 Vppd minimum
     - 40 GS/s output into 50 ohm per side to ``vcc``
   * - ``cal_clk``, ``trim5`` to ``trim0``, ``cmp``
     - CMOS
     - 1.2 V
     - calibration clock, trim code in, comparator decision out (1: clock high for more than half
       the period)

Trim
----

A 15 mV input clock offset on the 0.6 Vppd sine moves the duty of the final clock by about 1.3%. The
trim current is added at the input of the final stage, in 43 ohm rsil taps at the top of the stage-2
loads, as the reference design (Collisi and Möller, section II) places an offset port at the input of
its final clock buffer stage. Stages 1 and 2 are degenerated (100 ohm per side in stage 1, 40 ohm per
side with a 0.2 pF emitter capacitor in stage 2), so the clock reaches stage 3 as a sine plus a DC
offset, and the trim current cancels that offset on the same waveform. The mean of ``clk_selp -
clk_seln``, which the detector nulls, and the zero-crossing duty then vanish together for the clock
offset and for every offset ahead of stage 3. The emitter capacitor makes the gain of stage 2 at
20 GHz larger than its DC gain, so offsets ahead of stage 3 weigh less against the clock.

Offsets after the input of stage 3 (the stage-3 loads and the final followers) reach the detector
partly as DC, because stage 3 does not switch fully at 20 GHz. The final followers' offset moves the
detector null from the crossing null by about 0.043% of duty per mV. The reference design's other
offset port, at the follower bases, would cancel that offset, but it moves the nominal null by 0.77%
at 15 mV of clock offset, because the clock offset then passes the limiting stage 3 before it meets
the trim. The followers are therefore built from 24 separate instances per side, which halves both
their number's share and the ohmic share of each instance's offset.

The DAC moves the duty by 3.38 and 3.54% (typical), 3.67 and 3.96% (slow) and 3.21 and 3.32% (fast)
from the reset code to the top and bottom codes, with a mean step of 0.104 to 0.121% (``clockchain``,
schematic). The step is not uniform over the codes, so these figures are measured, not 31 or 32
steps. It is
offset binary: code 100000 (the reset code) is the untrimmed state, and a higher code lowers the duty
of ``clk_selp - clk_seln``.

Levels and junction limits
--------------------------

The signal path stacks four junction levels on 3.135 V. The limits below hold at the signal extremes at
every corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Limit
   * - conducting npn13G2 driven from a low impedance
     - VCE at most 1.8 V
   * - off npn13G2 driven from a low impedance (CML, quad)
     - VCE at most 2.0 V
   * - npn13G2 with a high-impedance base (mirrors, sinks)
     - VCE at most 1.4 V, else an sg13_hv NMOS sink
   * - any npn13G2
     - base-collector forward bias at most 0.4 V
   * - sg13_lv gates
     - at most ``vdd``, also during the supply ramp and with ``iref`` absent. ``detstart`` shows a
       gate up to 34 mV above it, far inside the kit's 1.65 V rating of the thin gate oxide, which
       the note on the overshoot of sg13_lv gates keeps open until it is traced.

The final clock's high level is lowered at the fast corner only, by a common-mode current into the
stage-3 loads, set by the difference between ``vcc`` and a replica of the TAS stack (three VBE plus
I*Re plus a margin). The clock high at the quad bases is about 2.23, 2.31 and 2.41 V at the slow,
typical and fast corners, with 0.2 V peak per phase.

Current and power
-----------------

At the typical corner: TAS 2 x 18 mA, clock buffer about 60 mA (stages 4, 10 and 10 mA, stage-1
followers 2 x 2 mA, final followers 2 x 15 mA, bias copy 2 mA), stage-3 common-mode current a few mA,
bias, trim DAC and detector about 13.5 mA. The total is near 114 mA from 3.3 V, about 375 mW with the
output terminations, against the specification's 480 mW. The README gives the measured power.

Detector and calibration timing
-------------------------------

The detector's filter leaves 0.13 to 0.59 codes of a 16-code step 0.65 ns after the step, and its
ripple at the decision is at most 0.06% of duty. Because the level shift ends in a resistive divider
at 0.40 of the follower output, the comparator inputs stay at least 0.04 V below ``vdd`` also with
``iref`` absent (``detstart``, every corner). The comparator is an NMOS-input StrongARM that fires on
the falling edge of ``cal_clk``, and its output latch holds the decision (``cmp``) until the next one
is made. Because 20 GHz is exactly 32 times 625 MHz, the residual ripple is sampled at one phase and
acts as a fixed offset.

Every register of the calibration logic loads on the falling edge of ``cal_clk``, the comparator's
own edge. At that edge ``cmp`` still holds the previous decision, so the registers take it as
settled, and together with the comparator's latch they form the synchroniser of ``cmp``. At the same
edge the two codes that the new decision can choose, ``up`` and ``down``, are loaded into registers
that drive the trim pins through one 2:1 select per bit, and ``cmp`` drives the select's control. No
register and no adder stands between ``cmp`` and ``trim``, so the trim DAC follows each decision one
select delay after the comparator has decided, and the filter settles for the rest of the 1.6 ns
period.

The candidates that an edge loads are sums of ``up`` or ``down`` of the edge before (the code for
either value of the previous decision) and the steps of the next two decisions, eight sums for the
four pairs of those decisions. The edge only selects two of them, with the registered previous
decision and ``cmp``, so no adder lies on a path from ``cmp``. A six-bit adder does not fit one
period at the slow Liberty corner, so each edge copies ``up`` and ``down`` with their steps into one
of two banks by the edge's parity, and that bank's sums are taken on the edge after next. The adders
therefore have two periods from register to register. The steps keep every reachable code within 0
to 63, so no clamp is needed.

The search makes eight decisions. Each decision may be wrong while the filter has not settled, and a
later step recovers it when the code was close enough to the null, in both directions:

.. list-table::
   :header-rows: 1

   * - Decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Step up / down, codes
     - 10 / 11
     - 7
     - 5
     - 3
     - 2
     - 2
     - 1
     - 1
   * - Recovered within, codes
     - 10
     - 8
     - 5
     - 4
     - 3
     - 1
     - 1
     - 0

The steps add up to 31 up and 32 down from the reset code 100000, so codes 63 and 0 are reached.
The last decision rounds by one code either way. Because the last two steps are one code each, the
final code has the parity that the first decision gave it, and with a settled filter it lies within
one code of the detector null (half a code on average), the floor of any search that judges whole
codes. The filter's residue and a lost near-null decision can add about half a code more: the
model's worst residual over clock offsets within +/-15 mV is 0.17% of duty at the slow corner
(``make calyield``).
After the reset release two falling edges synchronise it, the eight decisions take the next eight
falling edges, and on the one after, both candidates take the final code and ``done`` rises. The
logic then stops loading, so the pins keep the final code whatever the comparator decides. This
takes 11 edges or 17.6 ns after the release at most. In the whole-circuit testbenches ``rst_n`` is
released at 4.2 ns, the decisions fall at 7.625 to 18.825 ns and ``done`` rises after the edge at
20.425 ns, 16.2 ns after the release. The register that did not hold the final code changes at that
edge, and the pins may show its old code until it does, about 1.1 ns at the slow corner, which ends
before the trimmed record at 21.8 ns.

Because ``cmp`` holds the old decision until the new one is made, the pins first show the new
candidates under the old decision (the guessed code), from the clock path, and then the decided
code, from ``cmp``. Where the decision repeats, the guessed code is the decided one. Where it
changes, the pins show the guessed code until the decision arrives or, if the candidates arrive
later than ``cmp``, the other candidate of the previous edge until the candidates arrive. Either
code stands for the difference between the two arrivals, so the budget keeps them close. The
whole-circuit testbenches and the model apply the two paths with their routed delays apart.

The loop's budget at the slow corner is taken at the kit's slow Liberty corner (1.08 V, 125 C),
which is slower than the part at the analog slow corner (1.14 V, -5 C). The analog fast corner
(85 C) takes the delays of the typical Liberty corner, because the fast Liberty corner (-40 C) is
faster than the part at 85 C.

.. list-table:: Loop timing after the falling edge of ``cal_clk``, ns
   :header-rows: 1

   * - Part
     - Slow
     - Typical
     - Analog fast
     - Run
   * - comparator, half a step, ``cmp`` at ``vdd``/2 (100 fF)
     - 0.66
     - 0.47
     - 0.37
     - ``decision``, schematic
   * - ``cmp`` to the trim pins through the select
     - 0.42
     - 0.28
     - 0.28
     - ``flow``, routed
   * - falling edge to the candidates at the pins
     - 1.04
     - 0.67
     - 0.67
     - ``flow``, routed
   * - latest code at the pins
     - 1.08
     - 0.75
     - 0.67
     -
   * - left for the trim DAC and the filter
     - 0.52
     - 0.85
     - 0.93
     -
   * - needed by the search, plus 0.1 ns
     - 0.34
     -
     -
     - model, slow corner

The search needs 0.24 ns after the code arrives at the slow corner: with the slow corner's model
parameters and no detector offset, the worst residual over clock offsets from -15 to +15 mV stays
at or below 0.25% of duty for a latest code arrival up to 1.36 ns after the edge and rises above it
at 1.37 ns (``model/tb_calyield.sv`` with the delays swept, 0.5 mV steps). The constraints of the
``flow`` testbench say what the loop does: ``cmp`` crosses ``vdd``/2 at most 0.67 ns after the
falling edge at the ``clk`` port (the slow corner's half-step decision time) and at least 0.21 ns
after it (the fast corner's large-input decision time), and ``trim`` must reach the pins 1.25 ns
after the edge, which leaves the filter 0.35 ns, the search's need plus 0.1 ns. The port delays
count from the ``clk`` port, because the comparator and the trim DAC run on the bench clock ahead of
the block's clock tree. The paths from the two banks through their adders to the registers that
they feed have two periods (``set_multicycle_path -setup 2`` and ``-hold 1`` from the bank
registers alone), and every path from ``cmp`` stays within one period. ``cmp`` drives the six selects at the pins and one buffer for the rest of the
logic, about 50 fF with the routed wire, and the ``decision`` testbench and the whole-circuit
testbenches load it with 100 fF. ``flow`` prints the routed delays from ``cmp`` and from the clock
edge to the pins at each Liberty corner and the routed load on ``cmp``, and project rows hold them to
the values that the whole-circuit testbenches apply (from the clock edge 1.15 ns and from ``cmp``
0.45 ns at the slow corner, 0.75 and 0.30 ns at the typical and analog fast corners) and to the
100 fF.

At the slow corner a decision 1/20 of a trim step from the trip point in one direction is not made
before the comparator is reset at the rising edge of ``cal_clk``, and ``cmp`` then keeps the previous
decision (``decision`` testbench, which counts such lost decisions). A tenth of a step was lost in the
same direction in a trial run, and half a step was not. That acts as a hysteresis of less than half a
step in one direction, inside the final code's one-code error. The registers take ``cmp`` one period
after the comparator fires, which leaves a runt that the reset leaves in the output latch 0.8 ns to
resolve before they take it.

The real-number model (``model/hoimux_model.sv``) has the same structure: the two TAS as gain with
odd-order terms and one pole, the selector as two complementary switching functions whose duty follows
the clock offset and the trim code and whose phases carry the measured skew, the output pole into the
lines, the detector's filter, offset and sampled comparator with a decision time that grows as its
input shrinks, and the real search logic with the select and its two delays. The ``model`` testbench
takes every parameter from block runs at the same corner, with the drawn core extracted, and runs the
model on full-scale tones at 937.5 MHz, 14.6875 GHz and 18.4375 GHz (bin 59, the first coherent bin
above 18 GHz) and on a 40 GBd PAM-4 pattern, each at +15 mV of clock offset. It prints the image and
the final trim code beside the ENOB, so that the model can be compared with the transistors where the
duty matters, and not only at 937.5 MHz, where it hardly does. The ``logic`` testbench runs the
search in Icarus against the model's clock and detector with the slow corner's parameters and
delays. It checks the final code against the one that nulls the duty for nulls inside the range,
beyond both ends, with detector offsets, with one wrong decision in each direction at each step,
with a decision that arrives together with the guessed code, and at clock offsets between the
specification's rows, checks a reset in the middle of a search and a ``cal_clk`` that starts after
the release, and counts every unknown output after the first reset. ``make calyield`` runs the
calibration through the model over clock and detector offsets at every corner. The ``flow``
testbench takes ``hoimux_cal`` through the kit's OpenROAD flow, counts routing, antenna and open-net
violations, and times the routed block at the slow and fast Liberty corners with a 5% derate.

Mismatch budget
---------------

Every matched pair of the circuit is built from separate instances, because the kit gives every
npn13G2 instance its own area spread whatever its Nx. The budget below is taken from short runs of
single blocks at the typical corner over 30 fixed-seed samples (schematic unless noted), and each
3-sigma term is held to its limit by a row where a row exists.

.. list-table:: Duty error of the selector clock after calibration, % of duty
   :header-rows: 1

   * - Term
     - Size
     - Run
   * - the search's final error, worst over clock offsets within +/-15 mV with no detector offset
       (up to about 1.5 steps, because the filter has not settled every step and a lost near-null
       decision adds its hysteresis)
     - 0.12 / 0.17 / 0.11 (typical / slow / fast)
     - model, ``make calyield``
   * - clock ripple at the decision, a fixed offset that depends on the phase of ``cal_clk``
     - 0.06 or less
     - note on detector settling
   * - detector null against crossing null at +/-15 mV, nominal
     - 0.006 or less
     - ``clockchain``, each corner
   * - detector offset, 3 sigma (trip point of 2.48 / 2.11 / 3.31 mV times the chain's 0.128 /
       0.138 / 0.122% of duty per mV of the clock's mean)
     - 0.32 / 0.29 / 0.40 (typical / slow / fast)
     - ``detector``, row ``detector_offset``; ``clockchain``, rows ``chain_slope_*``
   * - detector null against crossing null over mismatch, 3 sigma
     - 0.20 / 0.20 / 0.22 (typical / slow / fast, extracted core)
     - ``clocknull``, rows ``null_difference_mismatch_*``
   * - root sum of squares of the two 3-sigma terms
     - 0.38 / 0.35 / 0.46
     -

The worst trimmed residual of the nominal whole circuit adds to the root sum of squares, and the
project goal ``duty_error_calibrated_pct`` holds that sum to the specification's 0.6%. With the
search's final error of the first row in place of that residual, the sum is 0.50, 0.52 and 0.57% at
the typical, slow and fast corners. The goal's form takes the worst of each term over the corners,
and with that error it gives 0.63%, because the slow corner's search error and the fast corner's
detector offset never occur together. The null difference over mismatch follows the final
followers' offset at about 0.043% of duty per mV, and 24 separate followers per side bring that
offset to a sigma of 1.3 mV. The rest of the null difference has a sigma near 0.04% and is not
attributed to one device.

The calibration nulls the clock's mean at the detector's trip point, so the ``detector`` testbench
finds the trip point in mV of that mean and refers it to duty with the clock chain's duty per mV of
mean at the same corner, not with the slope of its own sine stimulus (0.080% per mV). The clock at
the quad is closer to a square wave than to a sine, and a square wave's mean moves by twice its
amplitude per unit of duty where a sine's moves by pi times it, so the chain's duty moves 0.12 to
0.14% per mV. ``clockchain`` measures that slope between trim codes at each clock offset, and the
rows ``chain_slope_*`` hold the largest of the three to the slope that ``detector`` applies.

The image at 14.6875 GHz has three parts. A duty error shows at 3.6% of the tone per 1% of duty
(design bench ``budget``, clock offset +15 mV, typical). The detector cannot see the other two,
because they do not reach the clock: a switching offset of the quad pairs, which widens one TAS's
window and narrows the other's, and a gain or phase difference between TAS1 and TAS2.

.. list-table:: Image at 14.6875 GHz against the tone, 3 sigma, %
   :header-rows: 1

   * - Term
     - Sigma
     - Image, 3 sigma
     - Run
   * - duty after calibration (0.38% at 3 sigma at the typical corner plus the 0.033% nominal
       residual of ``image``, typical, +15 mV)
     -
     - 1.47
     - as above
   * - quad pair offsets, as duty (eight Nx=1 instances per switch)
     - 0.082% of duty
     - 0.88
     - design bench ``quadoffset``
   * - TAS1 against TAS2 at 14.6875 GHz (five Nx=2 instances per side)
     - 0.31% in phase, 0.26% in quadrature
     - 1.22
     - design bench ``tasgain``
   * - root sum of squares
     -
     - 2.10
     -

An image of 2.10% is 33.5 dB below the tone, so at 3 sigma this budget misses the 34 dB design
target by 0.5 dB (1.995% is 34 dB). With the worst corner's detector offset (0.40%, fast) in place
of the typical one, the sum is 2.33%, 32.7 dB. The image row itself is judged on the nominal
circuit at every corner, where it holds with a wide margin, and the budget is a design target over
mismatch. ``make
mismatch`` runs the whole circuit over 20 fixed-seed samples at each of +15 and -15 mV and records
the trimmed and untrimmed image of every sample in ``doc/mismatch.rst``, split by projecting each
sample's complex image onto its own duty vector at one fixed output delay. In that record a duty
error shows at 3.5 to 4.9% of the tone per 1% of duty, and the error that the detector cannot see is
about three times the budget's quad-pair term, so the whole circuit falls further short than the
budget's 33.5 dB (31.4 and 32.9 dB at mean plus 3 sigma, note on the image over mismatch). With a
whole trim step in place of the measured nominal residual in the duty term, the budget itself gives
about 32.7 dB.

The chain's own offset (a sigma of 0.46 to 0.49% of duty) plus a 15 mV clock offset stays inside the
trim range: the crossing null lies between codes 3.0 and 60.5 at mean +/- 3 sigma at the typical
corner and between 1.9 and 61.5 at the fast corner, the tightest (``clocknull``, 30 samples,
extracted core), held to codes 0 to 63 by the rows ``trim_reach_*``. The search ends at the
detector null, up to about 3.5 codes further out, and saturates at codes 0 and 63.

Benches
-------

A whole-circuit bench ramps the supplies in 1 ns, records the untrimmed figures from 4.0 to 7.2 ns,
before the circuit has settled after the ramp, and releases ``rst_n`` at 4.2 ns, during that record. The release passes the two synchroniser flops
first, so the code moves only after the third falling edge of ``cal_clk`` after it (7.625 ns), after
the record. The trimmed figures are recorded from 21.8 to 25.0 ns. The last decision is taken on the
falling edge at 18.825 ns, 14.6 ns after the release, so the trimmed record starts 17.6 ns after the
release, and the settling figure can show any settling up to 20.8 ns after it. Each
DAC is an 8-bit NRZ source at 20 GS/s with 10 ps edges behind 50 ohm per side, DAC2 25 ps after DAC1.
The DACs run from 0.5 ns before each record to its end and idle at mid code in between, as they
would during a calibration at start-up. The run then needs 1 ps steps only around the records. The clock is a 0.6 Vppd sine behind 50 ohm per side with its offset added differentially.
``cal_clk`` is a 625 MHz CMOS clock with 50 ps edges. Each of the 128 coherent samples at 40 GS/s is the
mean of the differential output over its 25 ps slot, on a uniform grid locked to the rising clock
crossings at the quad and shifted by the output delay that gives the highest SINAD (1 ps steps over one
slot). SINAD is taken over bins 1 to 64. Duty comes from the differential zero crossings of
``clk_selp - clk_seln``.

No block has a feedback amplifier or a self-biased start-up: every bias comes from ``iref`` through
mirrors or from resistor dividers on ``vcc``, and the only loop is the calibration.
