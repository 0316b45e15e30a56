Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only
the specification, the plan and the locked limits. They worked by hand calculation and by replaying
idealised waveforms and the search in Python; no circuit was simulated in that review. A second reading
of the plan and the specification found two more cases (S1 and S2), also without simulation. When the
trim injection moved from the stage-2 loads to taps in the stage-1 loads of the clock buffer, the
changed plan was reviewed again by a reviewer who read only the specification and the new plan; that
review ran the kit's models in small ngspice decks of the clock chain, and its findings are T1 to T4.
The trim point then moved to the input of the final clock stage, the detector was given a StrongARM
comparator, the core and the TAS were split into separate instances against mismatch, and the
whole-circuit benches were given idle DACs during the calibration. That plan was reviewed again by a
reviewer who read only the specification and the plan, worked the budgets by hand and ran small
decks of the clock chain with the kit's models; its findings are V1 to V5. When the routed logic's
clock-to-trim latency replaced the 0.15 ns budget and the model, logic and flow testbenches were
added to the plan, a reviewer who read only the specification and the new plan worked the loop's
timing and replayed the search in Python, without circuit simulation; its findings are W1 to W9. A
reading of the routed logic's slack and of whole-circuit runs at clock offsets between the rows
gave X1 to X6, and the calibration was re-timed for them. The new timing was reviewed by a reviewer
who read only the specification and the new plan, replayed the search and the loop in Python from
the plan's figures and ran no circuit; its findings are Y1 to Y4. The sums of the search were then
given two periods in two banks, and the final plan was reviewed again in the same way by another
reviewer who read only the specification and that plan; its findings are Z1 to Z5. Each row below gives the failing case, its severity, the fix that the design carries and the test or run that
covers it. "Open" means the case still fails or the covering part is not built yet, and the row is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With the XSPICE bridge defaults (1 V and 2 V thresholds, 1 ns delays) a 1.2 V ``cal_clk``
       never crosses 2 V, and each decision judges a code from two or three edges earlier.
     - blocker
     - Every bridge and the ``d_cosim`` delay are set in the whole-circuit benches: thresholds at
       ``vdd_cmos``/2, output high ``vdd_cmos``, 1 ps input delays, 20 ps output edges.
     - ``whole`` and ``image`` print ``clock_to_trim_ns``; rows ``duty_residual`` and ``cal_settle``.
       The planted logic fault with one extra register on ``cmp`` fails the ``logic`` testbench.
   * - R2
     - Trim injected at the stage-3 output adds DC to the node that the detector averages, leaving
       0.71% of duty at +15 mV of clock offset.
     - blocker
     - The trim current enters the stage-2 loads, at the input of the final stage, and stages 1 and
       2 are degenerated, so the clock reaches the trim point as a sine plus a DC offset.
     - ``clockchain`` prints the detector null against the crossing null at +/-15 mV (rows
       ``null_difference_*``, 0.006% or less on the schematic).
   * - R3
     - Point samples do not see the duty image, so the image row would pass with no calibration.
     - blocker
     - Each sample is the mean of the output over its 25 ps slot, on a grid locked to the quad clock
       crossings plus the best output delay.
     - ``tests/test_spectrum.py`` at 51.6%, 50.3% and 48.4% duty, and a point-sample case that
       misses the image; ``image`` prints the untrimmed rejection beside the trimmed one.
   * - R4
     - One preamplifier pair has a 3-sigma offset of 0.89% of duty from the npn13G2 area spread.
     - blocker
     - At least 32 separate npn13G2 instances per preamplifier input, level-shift followers of at
       least 8 instances, comparator input devices of 16 um² in a StrongARM.
     - Row ``detector_offset``, 30 mismatch samples at each corner.
   * - R5
     - With the clock level at VCC - VBE the TAS is over 1.8 V VCE at the fast corner and forward
       biased by 0.38 V at the slow corner.
     - blocker
     - A replica-driven common-mode current into the stage-3 loads lowers the clock level at the
       fast corner only.
     - The junction printout of ``whole`` (rows ``junction_*``) and ``clockchain`` at each corner.
   * - R6
     - Sinks under the final followers sit over BVCEO with a high-impedance base.
     - major
     - Every tail and follower sink of the clock buffer is an sg13_hv NMOS.
     - ``clockchain`` prints the high-impedance-base VCE.
   * - R7
     - Off devices in CML stages sit at 2 VBE, over BVCEO.
     - major
     - The limit for an off device with a low-impedance base is 2.0 V (BVCBO).
     - ``clockchain`` prints the off VCE.
   * - R8
     - StrongARM gates referred to the 3.3 V rail reach 2.4 to 2.7 V with ``iref`` absent.
     - major
     - The level shift ends in a resistive divider at 0.40 into the 1.2 V domain, so the comparator
       inputs stay at least 0.10 V below ``vdd`` even with the followers at ``vcc`` - VBE.
     - ``detector`` prints ``sa_gate_max_v``; ``detstart`` (see S2).
   * - R9
     - A two-pole ladder at 1.1 GHz leaves part of a 16-code jump after 0.75 ns, so a plain 6-step
       search ends 1.4 to 4.4 codes off.
     - major
     - Seven decisions with one redundant step of 2, 10 cycles of ``cal_clk`` in all.
     - ``make rtl-test`` replays the search with a wrong decision near the null; rows
       ``cal_settle`` and ``duty_residual``.
   * - R10
     - A final follower at 8 mA cuts off on every falling edge.
     - major
     - 15 mA per side.
     - ``whole`` and ``clockchain`` print the final followers' lowest current against their mean,
       estimated from the dip of their VBE, because the extracted core's devices carry no probe
       names.
   * - R11
     - The slow-corner swing was overstated.
     - minor
     - Swing recomputed with temperature coefficients.
     - Row ``swing``.
   * - R12
     - The detector offset was planned at the typical corner only.
     - minor
     - 30 samples at each of the three corners.
     - Row ``detector_offset``.
   * - S1
     - The filter gets 0.65 ns only if the clock-to-trim latency is at most 0.15 ns. Bare RTL behind
       10 ps bridges always meets that, while routed logic adds clock tree, register and buffer delay,
       and nothing constrains the ``cmp`` input or the ``trim`` outputs in the flow.
     - major
     - The whole-circuit benches delay the cosimulated logic so that the clock-to-trim latency is
       that of the routed logic at each corner (first the budgeted 0.15 ns), and print it. The flow must constrain ``cmp`` as arriving half a
       ``cal_clk`` period plus the comparator delay after the falling edge, and the ``trim`` outputs
       to 0.15 ns after the rising edge at the slow corner.
     - ``clock_to_trim_ns`` of ``whole`` and ``image``; the ``flow`` testbench with exactly these
       constraints, which the routed logic misses (see W1). The whole-circuit testbenches now apply
       the routed latency of each corner.
   * - S2
     - With ``vcc`` up and ``iref`` absent the preamplifier and level-shift currents are zero, so
       the followers could pull the StrongARM gates to about 2.5 V, and no planned bench ran that
       state.
     - major
     - The resistive divider at 0.40 holds the comparator input gates 0.104 to 0.179 V below ``vdd``
       with ``iref`` absent in either supply order (``detstart``, each corner, schematic).
     - ``detstart`` runs both supply orders with ``iref`` absent and prints ``sa_gate_margin_v``,
       held to zero or more by the project row ``detector_startup_gate``. It also prints
       ``lv_gate_margin_v`` over every sg13_lv gate, which was about -0.3 mV and now reads -33 mV at
       the typical corner for a gate not yet traced; that figure gates nothing, and the note on the
       overshoot of sg13_lv gates gives the kit's rating and the open item.
   * - T1
     - With 100 ohm of stage-1 degeneration the low-side stage-1 transistor still conducts 0.65 to
       1.04 mA at the negative clock peak, at about 1.86 to 1.94 V VCE (typical and slow), over the
       1.8 V limit for a conducting device. Without degeneration it was off, under the 2.0 V limit.
     - major
     - Fixed: ``vcmc`` sits one VBE below ``vcc`` and a shared 26 ohm resistor drops the stage-1
       loads, so the stage-1 device stays at 1.57, 1.65 and 1.45 V (typical, slow, fast) in
       ``clockchain`` on the schematic.
     - The junction printout of ``whole`` names the worst stage-1 device at each corner.
   * - T2
     - The chain's bandwidth shrinks the 20 GHz sine but not the DC trim, so one code moves the duty by
       0.146% (typical) to 0.167% (slow), and the half-step residual at the slow corner is 0.083%
       against the 0.07% line of the duty budget.
     - minor
     - Fixed: a 40 ohm rsil tap over 60 ohm of rppd sets the step at 0.108, 0.120 and 0.101% per
       code, a half step of at most 0.06%, with the range at least 3.15% each way (``clockchain``,
       schematic).
     - ``clockchain`` prints the step at each corner; row ``duty_residual``.
   * - T3
     - Mismatch after the last limiting stage moves the detector null away from the crossing null: 1%
       between the stage-3 loads gives -0.166% of duty, 2 mV of follower offset +0.136%, and the
       budget has no line for it. Measured over 30 samples it was 0.94% at 3 sigma, more than the
       whole 0.6% duty budget.
     - blocker
     - Partly fixed: the trim point moved to the input of stage 3, and 24 separate followers per side
       bring the 3-sigma null difference to 0.27% (typical, schematic), which the mismatch budget now
       carries. It still misses the 0.15% of its project rows and is listed in ``signoff/pending``.
     - Rows ``null_difference_mismatch_*`` (``clocknull``, 30 samples at each corner) and the goal
       ``duty_error_calibrated_pct``.
   * - T4
     - The steps 16, 8, 4, 2, 2 and 1 from code 32 can reach -1 and 65, and a wrapping 6-bit code turns
       a null near either end into the largest error.
     - minor
     - Already handled: the logic clamped the code at 0 and 63. The present steps keep every code
       within 0 to 63 and need no clamp.
     - ``make rtl-test`` runs nulls at -3, 0.3, 62.6, 63.4 and 70 codes and every integer null.
   * - V1
     - The image budget of the mismatch section adds its three 3-sigma terms (1.33, 0.88 and 1.22% of
       the tone) to 2.009%, which is 33.94 dB, not the 34 dB that the plan claimed to meet.
     - major
     - Open: with the faster detector and the null difference measured without the testbench's
       end-point error and the detector offset referred with the chain's slope (M1), the budget
       is 2.10% (33.5 dB) at the typical corner. The whole circuit
       over 20 samples at each of +/-15 mV gives 32.0 and 32.1 dB at mean plus 3 sigma, because
       the error that the detector cannot see is about twice its budget (note on the image over
       mismatch). The skew trim is the next step.
     - ``doc/mismatch.rst`` (``make mismatch``, 20 samples at each of +/-15 mV).
   * - V2
     - The image budget left out the nominal trimmed residual, which the duty budget adds. With the
       worst half step and the sampled ripple the duty term grows to 0.43 to 0.49%, and the image to
       2.16 to 2.32%, 33.3 to 32.7 dB.
     - major
     - Fixed in the budget: it carries the measured nominal residual (0.033%, ``image``, typical,
       +15 mV). The measured whole-circuit figure is still short (see V1).
     - ``doc/mismatch.rst``; the image row on the nominal circuit at every corner.
   * - V3
     - The steps 16, 8, 4, 2, 2 and 1 from code 32 reach -1 and 65, the plan stated no clamp, and the
       search ends at the detector null, up to 3.6 codes beyond the crossing null that the
       ``trim_reach_*`` rows bound.
     - minor
     - Already handled (see T4): the code stays within 0 to 63, and the plan says so.
     - ``make rtl-test`` runs nulls beyond both ends of the range.
   * - V4
     - A trim range of 4.0% each way does not follow from 31 or 32 steps of at most 0.121%.
     - minor
     - Fixed in the text: the ranges are the measured ones of each corner, and the step is a mean over
       codes that are not uniform.
     - ``clockchain`` rows ``trim_range_*``.
   * - V5
     - The power section gave stage 2 as 6 mA against 10 mA in the cell table.
     - minor
     - Fixed in the text: the clock buffer draws about 60 mA and the total is near 375 mW.
     - Row ``power``.
   * - W1
     - One decision a cycle needs the comparator's 0.59 ns, 0.57 to 0.74 ns from ``cmp`` to the
       register and the 0.613 ns clock-to-trim latency, 1.77 to 1.94 ns before any settling, against
       the 1.6 ns period. A one-pole fit to the filter's slow-corner residue leaves 6.3 codes of a
       16-code step after the remaining 0.185 ns, and a replay of the search ends 5.25 codes (0.64%
       of duty) off. Two cycles a decision take 27.2 ns.
     - blocker
     - Fixed by the re-timed calibration (see X1): the decision reaches the pins through one select
       and the routed block meets its new constraints at both Liberty corners.
     - ``flow`` rows; ``make calyield``; note on the calibration logic's timing.
   * - W2
     - The cosimulated logic captures ``cmp`` with no setup time, 0.21 ns after it settles, where
       the routed logic needs 0.57 to 0.74 ns, so the whole-circuit testbenches cannot show a missed
       ``cmp`` budget.
     - major
     - Fixed (see X4): the registers take ``cmp`` a full period after the decision, and the
       testbenches apply the routed paths to the pins apart.
     - ``flow`` prints ``cmp_slack_slow_ns`` and ``cmp_slack_fast_ns``; rows ``routed_*``.
   * - W3
     - The comparator is timed only half a trim step from its trip point, while every search in an
       ideal replay meets a decision under half a step and 10% one under 0.05 code. A late decision
       that reaches the six code registers at different times can mix two candidate codes that
       differ in up to five bits (31 codes off).
     - major
     - Fixed in the budget (see Y4): the registers take ``cmp`` one period after the comparator
       fires, and the ``decision`` testbench measures a near-null decision and counts one that the
       comparator's reset loses.
     - ``decision`` prints ``decision_near_null_*`` and ``decision_near_null_lost``.
   * - W4
     - At 937.5 MHz a 1% duty error costs about 0.06 bit, so a model whose duty per code, skew or
       bandwidth is off by a factor of two still agrees within 0.4 bit.
     - major
     - Fixed: the ``model`` testbench also prints the image at 14.6875 GHz before and after the
       calibration and the final trim code, which the datasheet compares with the ``image``
       testbench at +15 mV.
     - ``model`` figures ``image_rejection_db``, ``image_rejection_uncal_db``, ``trim_code_14g``.
   * - W5
     - The plan named no reset test that fails on an unknown output, no self-checked final codes, no
       nulls beyond the range and no violation count in the flow.
     - major
     - Already built, and now described in the plan: the ``logic`` testbench checks each final code,
       nulls beyond both ends, a reset in the middle of a search and a late ``cal_clk``, and counts
       unknown outputs; the ``flow`` testbench counts routing, antenna and open-net violations.
     - Rows ``logic_bench``, ``logic_reset``, ``flow_violations``.
   * - W6
     - 18.4 GHz is 58.88 bins of the 128-point record, so a tone there is not coherent.
     - minor
     - Already handled: the stretch tone is bin 59 (18.4375 GHz), and the plan now says so.
     - ``model`` figure ``enob_18g``.
   * - W7
     - Seven decisions leave the null within one code, 0.104 to 0.121% of duty, not half a step.
     - minor
     - No change: the duty budget carries a full trim step (0.10%), and the row ``duty_residual``
       judges the measured residual.
     - Row ``duty_residual``.
   * - W8
     - The plan's own 2.00% image term is 33.98 dB, and at the fast corner the budget gives 2.02%,
       33.9 dB.
     - minor
     - Open, with V1: the image over mismatch is listed as not met.
     - ``doc/mismatch.rst``.
   * - W9
     - The plan gave the slow clock-to-trim latency as 0.613 ns and 0.57 ns, and a ``cmp`` miss that
       does not follow from its own path delays.
     - minor
     - Fixed: the plan gives the routed figures once, from the flow's report.
     - ``flow`` figures.
   * - X1
     - One decision a cycle took 1.70 ns before any settling at the slow Liberty corner (comparator
       0.60 ns, ``cmp`` to the register 0.74 ns less the clock tree, clock to trim 0.61 ns). At
       +7 mV of clock offset at the slow corner the search ended 1.29% of duty off, worse than no
       calibration (0.83%).
     - blocker
     - Fixed: every register loads on the comparator's falling edge and ``cmp`` reaches the trim
       pins through one select, the sums of the next candidates take two periods in two banks,
       and the ``flow`` constraints are those of the new loop.
     - ``flow`` rows; ``make offsets`` (``image`` at +/-7 mV, slow); ``make calyield``.
   * - X2
     - The steps 16, 8, 4, 2, 2 and 1 with a rounding decision that only adds recover an early
       error of two codes upward but only one downward.
     - major
     - Fixed: the steps 10 or 11, 7, 5, 3, 2, 2, 1 and 1 recover a wrong decision within 10, 8, 5,
       4, 3, 1 and 1 codes of the null in both directions.
     - ``make rtl-test`` (one wrong decision at each step on either side of the null); the
       ``logic`` testbench's flips in both directions.
   * - X3
     - With a select at the pins, ``cmp`` holds its last decision, so the candidates loaded on the
       comparator's edge reach the pins under the previous decision until the new one arrives.
     - major
     - Fixed in the budget: the candidates (clock path) and the decision (``cmp`` path) arrive close
       together at every corner, the code at the pins is the later of the two, and the
       testbenches apply both paths apart.
     - ``logic`` case with a decision that arrives with the guessed code; ``image`` at the fast
       corner.
   * - X4
     - ``d_cosim`` has one output delay, captures ``cmp`` at ``vdd``/2 with no setup time and
       switches every trim bit at once.
     - major
     - Fixed: the cosimulated logic gives the two candidates, and XSPICE gates select them with
       ``cmp``, so the delays from the clock and from ``cmp`` are applied apart. The registers take
       ``cmp`` one period after the decision, so no setup time is missing.
     - Rows ``routed_clock_to_trim_*``, ``routed_cmp_to_trim_*`` and ``routed_cmp_load``.
   * - X5
     - The analog fast corner took its latency from the fast Liberty corner at -40 C, and the
       minimum ``cmp`` arrival was the half-step decision time.
     - major
     - Fixed: the analog fast corner applies the typical Liberty corner's delays, the rows hold the
       later of the typical and fast Liberty corners to them, and the minimum ``cmp`` arrival is the
       fast corner's large-input decision time.
     - Rows ``decision_large_fast`` and ``routed_*_typical``.
   * - X6
     - A skew between ``clk_selp`` and ``clk_seln`` moves both crossings together and leaves the
       image unchanged, and the quad pairs' common switching offset acts as a duty error, so the
       skew trim named as the next step cannot cancel the error it was meant for. The split of each
       sample's image by magnitudes failed for 4 of 40 samples.
     - major
     - Fixed in the note on the image over mismatch and in the record, which projects each sample's
       complex image ratio onto its duty vector at one fixed output delay.
     - ``make mismatch``.
   * - Y1
     - The last two steps are one code each, so the final code has one parity and lies up to one
       code from the null, while the duty budget carried half a step.
     - major
     - Fixed in the budget: it carries a full step (0.104 to 0.121%) and the ripple at the
       decision (0.06%). One code is the floor of any search that judges whole codes.
     - ``make rtl-test`` (final code within one code); ``make calyield``.
   * - Y2
     - The plan gave no state after ``done``, while the comparator keeps deciding and ``cmp``
       keeps driving the select.
     - major
     - Already handled in the logic and now in the plan: after the last decision every step is
       zero, so both candidates hold the final code and the pins keep it whatever ``cmp`` does. The
       register that did not hold the final code changes on the ``done`` edge, before the trimmed
       record.
     - ``make rtl-test`` (code held for six edges after ``done``); ``logic`` hold check.
   * - Y3
     - The ``flow`` output constraint left the filter the search's need without the 0.1 ns margin
       that the budget table claimed.
     - minor
     - Fixed: the table and the constraint now give the same figures.
     - ``flow`` constraints.
   * - Y4
     - ``cmp`` enters more than one register, so a decision that resolves late could be taken
       differently by different registers.
     - minor
     - No change: the registers take ``cmp`` one period after the comparator fires, and a decision
       that the comparator has not made when it is reset leaves the previous decision held. The
       resolution time is the ``decision`` testbench's near-null figure.
     - ``decision`` prints the near-null decision time.
   * - Z1
     - The plan gave the adders two periods but listed no timing exception, so the flow would time
       the bank paths in one period and fail, and a setup exception without its hold exception
       would move the hold check a period late.
     - major
     - Fixed in the plan: both exceptions (``-setup 2`` and ``-hold 1``) from the bank registers
       alone, which ``flow/hoimux_cal.sdc`` already carried.
     - ``flow`` rows; the flow's setup report.
   * - Z2
     - ``cmp`` drives the six selects at the pins directly, and each switches at its own threshold.
       A runt that a lost decision leaves in the comparator's output latch can put any code on the
       pins while it lasts. At the first decision (candidates 42 and 21) a runt of 0.15 to 0.2 ns
       leaves 8 to 15 codes of filter residue at the second decision, outside its recovery, and a
       replay ends 4 codes (0.49% of duty) off.
     - major
     - Open. One buffer between ``cmp`` and the six selects would give them one threshold, but adds
       its delay to the decision's path to the pins, which the slow corner's 1.25 ns barely allows.
       Listed in ``signoff/pending``.
     - None yet: the ``decision`` testbench does not sweep the input across the lost threshold.
   * - Z3
     - The duty budget carried one trim step as the search's final error at most, while the
       filter's residue, a late near-null decision and a lost last decision add up to about half a
       step more.
     - minor
     - Fixed in the budget: it carries the model's worst residual over clock offsets at each corner
       (0.12, 0.17 and 0.11%), and the plan no longer puts the hysteresis inside one code.
     - ``make calyield``.
   * - Z4
     - The goal ``duty_error_calibrated_pct`` takes the nominal residual from the whole-circuit runs
       at -15, 0 and +15 mV and one phase of ``cal_clk``, which can understate the residual at other
       offsets by 0.1 to 0.2% of duty.
     - minor
     - No change to the goal, which is locked in its form. The model's worst over offsets (0.17% at
       the slow corner) in place of the nominal residual gives 0.63% in the goal's form, the worst of
       each term over the corners, and 0.50 to 0.57% at each corner alone. ``make offsets`` runs two
       offsets between the rows.
     - ``make calyield``; ``make offsets``.
   * - Z5
     - The plan named the routed delays and then the applied values in an order that pairs them
       wrongly.
     - minor
     - Fixed in the text: each applied value is named with its path.
     - Rows ``routed_*``.
   * - M1
     - The ``detector`` testbench referred its trip point to duty with its 0.4 V sine's slope,
       0.080% per mV, while the chain moves 0.12 to 0.14%.
     - major
     - Referred with the chain's slope: 0.32, 0.29 and 0.40% at 3 sigma.
     - Rows ``chain_slope_*``.
