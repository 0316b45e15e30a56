Detector settling after a 16-code step
======================================

What was seen
-------------

A 20 mV step of the differential clock mean (16 codes, 1.6% of duty) was
applied at the detector input with the comparator held in reset. The
differential input of the comparator still lacked 2.1 codes 0.65 ns after
the step at the typical corner, 3.2 codes at the slow corner and 1.2 codes
at the fast corner. After 0.8 ns it lacked 1.2, 1.9 and 0.6 codes.

Cause
-----

The filter poles sit near 0.65 GHz and 1.96 GHz. The slow pole alone
leaves about 8% of a step after 0.65 ns, and more at the slow corner,
where the filter is 20% slower.

Fix
---

None yet. The redundant step of the search recovers a wrong decision
within two codes of the null, which covers the typical and fast corners
for the first decision after the 16-code step but not the slow corner.
A replay of the search against a first-order lag with these residues
ends up to 1.25 codes from the null at the typical corner and 2.15 codes
at the slow corner. The trim DAC and the clock chain add their own delay,
which this run does not include.

Attempt 1 measured the step again at the clock common mode of the whole
circuit, from 28.9 mV (16 codes, 2.3% of duty at the detector input) to
zero, with the comparator held in reset. A code is taken as the response
to 1.82 mV. The first cut lacked 3.54 codes 0.65 ns after the step at the
slow corner. Its clock ripple at the comparator input was only 0.004% of
duty (peak, referred to the selector), far inside the 0.1% that the budget
allows, so the ladder was made about three times faster: 150 ohm and
0.4 pF, then 200 ohm into the preamplifier input alone (about 280 fF). The
-3 dB point is now 1.18 GHz (typical).

The lower preamplifier load of the junction fix moved its output pole to
11 GHz and raised the ripple at the fast corner to 0.108%. A 60 fF
cap_cmim on each output now holds that pole near 5 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Codes left 0.65 ns after the step
     - 0.29
     - 0.59
     - 0.13
   * - Codes left 0.8 ns after the step
     - 0.12
     - 0.26
     - 0.07
   * - Peak clock ripple, % of duty
     - 0.029%
     - 0.016%
     - 0.056%

Every corner now leaves less than the two codes that the redundant step
of the search recovers. The ripple is a fixed offset, because 20 GHz is
exactly 32 times 625 MHz, and stays under 0.1%.
