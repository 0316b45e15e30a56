* tas  emitter-degenerated transadmittance stage
.subckt tas inp inn vcm outp outn vcc gnd

* input termination to vcm
XRTP inp vcm gnd rsil w=2u l=13u  $ 50 ohm, 3.5 mA peak signal current
XRTN inn vcm gnd rsil w=2u l=13u  $ 50 ohm

* pseudo-differential pair
XQP outp inp emp gnd npn13G2 Nx=10  $ 9 mA bias, 14.3 mA peak against a 22.5 mA knee
XQN outn inn emn gnd npn13G2 Nx=10  $ same

* degeneration
XREP emp gnd gnd rppd w=22u l=2u  $ 26.8 ohm, trades swing against HD3
XREN emn gnd gnd rppd w=22u l=2u  $ same

* wire loads
XCIP inp gnd cparasitic c=15f  $ pad to base
XCIN inn gnd cparasitic c=15f
XCEP emp gnd cparasitic c=8f  $ emitter to resistor
XCEN emn gnd cparasitic c=8f
XCOP outp gnd cparasitic c=10f  $ collector stub
XCON outn gnd cparasitic c=10f
.ends tas
