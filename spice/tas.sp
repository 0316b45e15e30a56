* tas  emitter-degenerated transadmittance stage
.subckt tas inp inn vcm outp outn vcc gnd

* input termination to vcm
XRTP inp vcm gnd rsil w=2u l=13u  $ 50 ohm, 3.5 mA peak signal current
XRTN inn vcm gnd rsil w=2u l=13u  $ 50 ohm

* pseudo-differential pair
* Each side is five separate Nx=2 instances. The kit draws one area spread per instance, and
* through the internal emitter and base resistances one Nx=10 device gave 0.56% sigma of gain
* mismatch between TAS1 and TAS2, the largest image term that the detector cannot see.
XQPA outp inp emp gnd npn13G2 Nx=2  $ 1.8 mA of 9 mA, 2.9 mA peak against a 4.5 mA knee
XQPB outp inp emp gnd npn13G2 Nx=2  $ own mismatch draw
XQPC outp inp emp gnd npn13G2 Nx=2  $ own mismatch draw
XQPD outp inp emp gnd npn13G2 Nx=2  $ own mismatch draw
XQPE outp inp emp gnd npn13G2 Nx=2  $ own mismatch draw
XQNA outn inn emn gnd npn13G2 Nx=2  $ same
XQNB outn inn emn gnd npn13G2 Nx=2  $ same
XQNC outn inn emn gnd npn13G2 Nx=2  $ same
XQND outn inn emn gnd npn13G2 Nx=2  $ same
XQNE outn inn emn gnd npn13G2 Nx=2  $ same

* degeneration
XREP emp gnd gnd rppd w=22u l=2u  $ 26.8 ohm, trades swing against HD3
XREN emn gnd gnd rppd w=22u l=2u  $ same

* wire loads
XCIP inp gnd cparasitic c=15f  $ pad to base
XCIN inn gnd cparasitic c=15f
XCEP emp gnd cparasitic c=10f  $ emitters to resistor
XCEN emn gnd cparasitic c=10f
XCOP outp gnd cparasitic c=15f  $ collectors to the quad
XCON outn gnd cparasitic c=15f
.ends tas
