Image over mismatch
===================

What was seen
-------------

``make mismatch`` ran ``image`` over 20 fixed-seed samples of the whole circuit at each of +15 and
-15 mV, with the calibration released at 4.2 ns and the routed delays of the logic (typical corner,
extracted core, recorded in "Whole circuit over mismatch"). After calibration two samples of 40 miss
the specification's 34 dB, both at +15 mV (32.4 dB for sample 7 and 33.6 dB for sample 1). The image
at its mean plus 3 sigma is 31.4 dB at +15 mV and 32.9 dB at -15 mV, short of the 34 dB design
target. The same runs without mismatch give 46.9 and 47.0 dB.

Cause
-----

The image is a vector against the tone, and a duty error and the errors that the detector cannot
see add as vectors. The first version of this note split each sample's image by magnitudes: it took
3.6% of the tone per 1% of duty as the duty part and the root of the difference of the squares as
the rest. That split assumes the two parts at right angles. It fails where the image is smaller than
3.6 times its duty error (4 of the 40 samples of the earlier record), and it cannot be repaired by a
better scale, because the output delay is chosen again for every record (best SINAD over 0 to 24
ps), and the delay turns the image vector.

The record now takes the image of both records of each sample as a complex ratio to the tone at one
fixed output delay of 6 ps. The two records of a sample differ only by the trim code, so their
difference over the difference of their duties is the sample's own duty vector. It lies between
3.5 and 4.9% of the tone per 1% of duty, at 6 to 32 degrees. The trimmed image is then split into
its component along that vector (the duty part) and the rest across it (the blind part), see the
record, section "Split of the trimmed image".

.. list-table:: Trimmed image at 6 ps, RMS over the 20 samples of each clock offset, % of the tone (``make mismatch``, extracted core, typical)
   :header-rows: 1

   * - Part
     - +15 mV
     - -15 mV
   * - image
     - 1.27
     - 1.13
   * - duty part
     - 0.93
     - 0.89
   * - of it, the clock's residual duty times the vector
     - 0.68
     - 0.59
   * - of it, blind error along the vector
     - 0.94
     - 0.96
   * - blind part, across the vector
     - 0.87
     - 0.69

The blind error of a sample is its image less the vector times its clock duty. It agrees between
+15 and -15 mV for the same sample within 0.25% RMS, against 1.28% RMS for the blind error itself,
so the vectors and the split hold. The blind error is still larger than the image of the clock's
residual duty, and more of it lies along the duty vector than across it. Its part along the vector is 0.23% of
duty RMS, about three times the 0.082% sigma that the mismatch budget in the architecture gives the
quad pairs (design bench ``quadoffset``). Its part across the vector has a systematic share that is
there without mismatch (0.58% at +15 mV and 0.34% at -15 mV) and a spread of 0.50% RMS around it.
Where the excess over the budget comes from was not traced.

Fix
---

Attempt 1 split each TAS side into five separate Nx=2 instances (see the note on the TAS gain
mismatch). Attempt 2 built every quad switch from eight separate Nx=1 instances and the final
followers from 24 per side. Attempt 3 made the detector decide in time at the slow corner and
removed the end-point error of the null-difference testbench, which brought the duty part down
(the first four samples of each offset gave 31.3 and 31.1 dB at mean plus 3 sigma before it).
The record above was made again after the calibration was re-timed, which is not an attempt at
this error.

The first version of this note named a skew trim between ``clk_selp`` and ``clk_seln`` as the next
step. It cannot work. A skew between the two phases delays their difference by half the skew, so
the rising and the falling crossing move together, each TAS keeps exactly half a period, and the
image does not change. A switching offset common to the quad pairs shifts the level of
``clk_selp - clk_seln`` at which the pairs switch, so it moves the rising and the falling crossing
in opposite directions, as a DC offset of the clock does. It narrows the window of one TAS
by what it widens the other's, which is a duty error, and it shows along the duty vector. The
detector nulls the mean of the clock itself and does not see it, and a skew cannot cancel it.

All of the blind error is therefore left. The part along the duty vector (0.95% RMS) could be
cancelled by the duty trim itself, but only by a calibration that nulls the switching of the quad
rather than the mean of the clock, which the detector cannot measure. No trim of the clock can
cancel the part across the vector (0.79% RMS). Neither is built, so the design target over
mismatch (34 dB at mean plus 3 sigma) stays missed, at 31.4 and 32.9 dB.
