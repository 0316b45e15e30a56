Image over mismatch
===================

What was seen
-------------

``make mismatch`` ran ``image`` over 20 fixed-seed samples of the whole circuit at each of +15 and
-15 mV (typical corner, extracted core, recorded in the whole-circuit mismatch record). One sample
of 40 misses the specification's 34 dB after calibration (33.1 dB, -15 mV, sample 6), and the image
at its mean plus 3 sigma is 32.0 dB at +15 mV and 32.1 dB at -15 mV, about 2 dB short of the 34 dB
design target. Every nominal image row holds with at least 41.8 dB.

Cause
-----

Each sample's image amplitude was split into the part that its own trimmed duty error explains, at
3.6% of the tone per 1% of duty (design bench ``budget``), and the rest, taken as the root of the
difference of the squares. Over the 40 samples the image amplitude has an RMS of 1.19% of the tone,
the duty part 0.58 to 0.65% and the rest 1.02 to 1.06%. The error that the detector cannot see
(the quad pairs' switching offsets and the difference between TAS1 and TAS2) is therefore the
larger one, and about twice the 0.50% sigma that the mismatch budget in the architecture gives it
from the single-block design benches ``quadoffset`` and ``tasgain``. Sample 6 at -15 mV has 0.145%
of duty left and still an image of 2.2% of the tone. Why the whole circuit shows twice the
budgeted blind error was not traced.

Fix
---

Attempt 1 split each TAS side into five separate Nx=2 instances (see the note on the TAS gain
mismatch). Attempt 2 built every quad switch from eight separate Nx=1 instances and the final
followers from 24 per side. Attempt 3 made the detector decide in time at the slow corner and
removed the end-point error of the null-difference testbench, which brought the duty part down
(the first four samples of each offset gave 31.3 and 31.1 dB at mean plus 3 sigma before it).

The duty calibration alone cannot close the rest, because most of it never reaches the clock. The
skew trim that the specification names for later is the remedy chosen for the next step: a quad
pair's switching offset widens one TAS's window and narrows the other's, which is a timing error
that a skew between the two selector phases can cancel, while more instances only shrink each term
as the root of their number and add to every whole-circuit run. A skew trim cannot cancel an
in-phase gain difference between the two TAS, so the split of the blind error into its timing and
gain parts is to be measured first. Neither is built yet, and the design target stays missed.
