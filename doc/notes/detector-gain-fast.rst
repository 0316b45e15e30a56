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
