TAS gain mismatch
=================

What was seen
-------------

A whole-circuit ``image`` run over 8 mismatch samples at the typical corner and +15 mV (schematic,
first cut) left three samples under 34 dB after calibration, one of them with almost no duty error
left. Part of the image is an error that the detector cannot see. Gain mismatch between TAS1 and
TAS2 is one such error, because the two stages take turns at the output: a gain difference of
2 epsilon is a (-1)^n modulation of epsilon, and it shows at f_clk - f_l with an amplitude of epsilon
against the tone.

Cause
-----

The design bench ``tasgain`` (``benches/design.toml``, run by hand with ``signoff sim
benches/design.toml tasgain --corner typical --samples 30``) drives both stages from the bias block
through the 50 ohm terminations and prints epsilon from an AC run at 1 GHz. With one Nx=10 device per
side, epsilon had a sigma of 0.56% over 30 samples, which alone is -35 dB at 3 sigma. The kit draws
one area spread per npn13G2 instance, and the internal emitter and base resistances of the device
follow that spread, so the degenerated gain moves with it. Four times the area of the rppd
degeneration (0.59%) and of the rsil terminations (0.56%) did not change the sigma.

Fix
---

Attempt 1 splits each TAS side into five separate Nx=2 instances at the same current density. The
same 30-sample run gives a sigma of 0.32% (typical, schematic). Ten Nx=1 instances per side would
take the device term to about a third of the first cut, but add 20 more npn13G2 to every
whole-circuit run for about 0.05% less sigma, so five were kept.
