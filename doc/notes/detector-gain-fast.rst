Detector preamplifier gain at the fast corner
=============================================

What was seen
-------------

With a 3.0 mA tail and 470 ohm loads, the ``detop`` AC run gave a
preamplifier gain of 28.1 dB at the typical corner but 26.0 dB (19.95) at
the fast corner, under the gain of 20 that the offset budget assumes.

Cause
-----

At 85 C the thermal voltage is 19% higher and the rppd loads are lower
(bcs), so gm times the load falls by about a fifth from typical.

Fix
---

Attempt 1 raised the tail mirror from 30 to 33 units (3.3 mA). The gain is
now 28.9 dB (typical), 30.4 dB (slow) and 26.8 dB (fast, 21.8), with the
output pole at 6.2, 5.2 and 7.3 GHz. Because the larger load drop moves the
cascode collectors down, the cascode base resistor went from 4.0 to
4.3 kohm. At the slow corner (clock common mode 2.085 V) the worst
base-collector forward bias is then 0.34 V on the cascodes and 0.33 V on
the input pair, against the 0.4 V limit.

Attempt 2 followed the junction fix (see the note on start-up and
junction limits). A fully steered tail pulls one load down by twice the
balanced drop, and the input pair and cascodes stay within 0.4 V of
forward bias only if that drop is about 0.5 V at the slow corner. The
load is now 309 ohm. The preamplifier gain is 25.8 dB (slow) and 22.2 dB
(fast, 12.9), under the gain of 20 that the offset
budget assumed. Diode clamps on the loads kept the gain at 24.2 dB (fast)
with a 448 ohm load, but they broke the operating point of mismatch
samples and were removed. The offset row is still met at every corner,
see the note on the systematic offset.
