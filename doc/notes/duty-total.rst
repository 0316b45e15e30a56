Duty residual with the detector offset
======================================

What was seen
-------------

The locked goal adds the worst trimmed duty residual to the worst 3-sigma detector offset and holds
the sum to 0.6%. The ``signoff run`` of the schematic gave 0.128% (``image``, slow corner, +15 mV
clock offset) plus 0.482% (``detector``, fast corner, 30 samples), 0.611% in all.

.. list-table:: Detector offset over 30 mismatch samples, % of duty
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - typical
     - -0.023
     - 0.117
     - -0.375
     - 0.330
   * - slow
     - -0.011
     - 0.109
     - -0.338
     - 0.315
   * - fast
     - -0.026
     - 0.152
     - -0.482
     - 0.430

Cause
-----

The first cut of the detector had a 3-sigma offset of 0.27% at the fast corner, but its preamplifier
saturated during start-up and broke the junction limits. The rework that fixed that (bipolar tail
mirror, 309 ohm loads, double-tail comparator) lowered the preamplifier gain at the fast corner to
about 13, so the comparator's own offset counts for more. The trimmed residual at the slow corner is
one trim code, because the search ends one code off the null there.

Fix
---

Attempt 1 is the design as run above and misses by 0.011%. The next attempt should raise the
preamplifier gain at the fast corner back to 20 or more (a larger load with clamps that keep the
operating point in every mismatch sample) or enlarge the comparator input devices.

Attempt 2 ends the detector in an NMOS-input StrongARM with 16 um² inputs, raises the divider into
the 1.2 V domain from 0.28 to 0.40 and widens the divider and load resistors (see the note on the
StrongARM). Over 30 samples at each corner the 3-sigma offset is 0.184, 0.252 and 0.254% (typical,
slow, fast; ``detector``, schematic). With the 0.128% residual of the first cut the sum is 0.382%,
under 0.6%. The sum of the whole sign-off run is given in the README.

The percentages above refer the detector's trip point to duty with the slope of its testbench's
sine (0.080% per mV), which reads about a third low. The ``detector`` testbench now refers it with
the clock chain's duty per mV of the clock's mean at each corner (0.128, 0.138 and 0.122% at the
typical, slow and fast corners, ``clockchain``, extracted core). Over the same 30 samples the
3-sigma offset is 0.317, 0.291 and 0.404% (2.48, 2.11 and 3.31 mV), and the locked goal's sum is
0.524% with the 0.120% residual of the present design.
