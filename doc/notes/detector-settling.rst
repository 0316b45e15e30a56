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
