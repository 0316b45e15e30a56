Detector filter loaded by the preamplifier
==========================================

What was seen
-------------

In the first cut of ``detector`` the filter had 250 ohm and 580 fF in its
first section and 1 kohm and 45 fF in its second, sized for about 100 fF of
preamplifier input. An AC run at the typical corner put the -3 dB point of
the filter at 317 MHz instead of about 0.7 GHz, so a 16-code step could not
settle before the next decision.

Cause
-----

Each preamplifier input is 32 npn13G2 instances at about 50 uA each. Their
diffusion and junction capacitance, with the cascode in place, is about
270 fF per side, measured with an AC current probe at the bases. The
second section was therefore about 1 kohm times 320 fF.

Fix
---

Attempt 1 kept the cascode, which keeps the Miller capacitance off the
filter, and resized the ladder around the measured input: 150 ohm and
0.97 pF, then 470 ohm and 30 fF beside the preamplifier input. The two
poles are now near 0.65 GHz and 1.96 GHz (1.13 GHz geometric mean), the
-3 dB point is 558 MHz (typical), 442 MHz (slow) and 707 MHz (fast), and a
20 GHz tone is 50 dB down at the preamplifier input (typical).

The 150 ohm first resistor is the only load that the clock phase sees at
20 GHz, about 1.3 mA peak per phase for a 0.2 V peak clock.
