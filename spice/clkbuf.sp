* clkbuf  three-stage CML clock buffer
.subckt clkbuf inp inn vcmc trimp trimn outp outn ef_sinkp ef_sinkn vcc gnd bias

* input termination to vcmc
XRTP inp vcmc gnd rsil w=4u l=27.4u  $ 50 ohm
XRTN inn vcmc gnd rsil w=4u l=27.4u  $ 50 ohm

* bias reference
* Boost the reference to 1 mA before it reaches the sink gates, because 100 uA alone
* needs about 20 ns to charge them after the supply ramp.
XMB bias bias gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 100 uA unit, pin near 1.2 V
XMBM pref bias gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u  $ ten units, 1 mA
XMPD pref pref vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ 1 mA diode
XMPM nline pref vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ 1 mA into the sink line
XMND nline nline gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u  $ ten units, same density as XMB

* stage 1, trim summing taps in its loads
* The degeneration keeps stage 1 linear over the 0.6 Vppd input, so its output is the
* clock plus a DC offset and the trim current cancels exactly that offset.
XQ1P s1n inp d1p gnd npn13G2 Nx=2  $ 4 mA peak
XQ1N s1p inn d1n gnd npn13G2 Nx=2  $ same
XRD1P d1p t1 gnd rppd w=4u l=1.27u  $ 100 ohm, linear to about 0.4 V
XRD1N d1n t1 gnd rppd w=4u l=1.27u  $ same
XRTAP vcc trimp gnd rppd w=8u l=1.09u  $ 44 ohm, sets the trim gain
XRTAN vcc trimn gnd rppd w=8u l=1.09u  $ same
XR1P trimp s1p gnd rppd w=4u l=0.6u  $ 56 ohm, 100 ohm load in all
XR1N trimn s1n gnd rppd w=4u l=0.6u  $ same
XMT1 t1 nline gnd gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u  $ 4 mA tail

* followers after stage 1
XQE1P vcc s1p e1p gnd npn13G2 Nx=2  $ 2 mA
XQE1N vcc s1n e1n gnd npn13G2 Nx=2  $ same
XME1P e1p nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ 2 mA sink
XME1N e1n nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ same

* stage 2
* The shared resistor drops the loads by 0.45 V, so stage 3 is driven without followers
* and its VCE at the crossing stays below 1.8 V at the slow corner.
XQ2P s2n e1p t2 gnd npn13G2 Nx=3  $ 6 mA peak
XQ2N s2p e1n t2 gnd npn13G2 Nx=3  $ same
XRC2 vcc s2top gnd rppd w=8u l=2.04u  $ 75 ohm, 0.45 V common-mode drop
XR2P s2top s2p gnd rppd w=4u l=0.81u  $ 70 ohm
XR2N s2top s2n gnd rppd w=4u l=0.81u  $ same
XMT2 t2 nline gnd gnd sg13_hv_nmos w=120u l=0.45u ng=12 as=34.8p ad=34.8p ps=247u pd=247u  $ 6 mA tail

* stage 3
XQ3P outn s2p t3 gnd npn13G2 Nx=5  $ 10 mA peak
XQ3N outp s2n t3 gnd npn13G2 Nx=5  $ same
XR3P vcc outp gnd rppd w=8u l=1.27u  $ 50 ohm
XR3N vcc outn gnd rppd w=8u l=1.27u  $ same
XMT3 t3 nline gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=58p ad=58p ps=412u pd=412u  $ 10 mA tail

* stage-3 common-mode control
* The replica drops vcc by two VBE, the TAS I*Re and a margin, and the follower adds the
* third VBE, so the current starts only where vcc outgrows the TAS stack.
XRRE vcc rep1 gnd rppd w=1u l=1.82u  $ 540 ohm, 9 mA into 30 ohm scaled to 0.5 mA
XRRM rep1 rep2 gnd rppd w=1u l=0.4u  $ 170 ohm, margin with XRRS, off at the slow corner
XQD1 rep2 rep2 rep3 gnd npn13G2 Nx=1  $ replica VBE, 0.5 mA per Nx as in the TAS
XRRS rep3 rep4 gnd rppd w=1u l=1.84u  $ 545 ohm, rest of the 720 ohm margin
XQD2 rep4 rep4 repn gnd npn13G2 Nx=1  $ same as XQD1
XMRS repn nline gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u  $ 0.5 mA replica current
XQCF cmf repn cmx gnd npn13G2 Nx=4  $ third VBE, up to 10 mA
XRCX cmx gnd gnd rppd w=8u l=1.27u  $ 50 ohm, sets the control gain against the 50 ohm loads
* Take the cascode gate above XRRS, 0.27 V over the follower base, so the follower
* stays out of saturation at the fast corner and below 1.4 V VCE at the slow corner.
XMCC cmc rep3 cmf gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=58p ad=58p ps=412u pd=412u  $ cascode for 10 mA
XRCP outp cmc gnd rppd w=2u l=1.27u  $ 200 ohm, splits the current between the loads
XRCN outn cmc gnd rppd w=2u l=1.27u  $ same

* final follower sinks
* The series resistor hides the sink's drain capacitance from the quad bases.
XRSP ef_sinkp sfp gnd rppd w=8u l=1.0u  $ 41 ohm, 0.6 V drop
XRSN ef_sinkn sfn gnd rppd w=8u l=1.0u  $ same
XMSP sfp nline gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=87p ad=87p ps=617u pd=617u  $ 15 mA sink
XMSN sfn nline gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=87p ad=87p ps=617u pd=617u  $ same

* wire loads
XCW01 inp gnd cparasitic c=15f  $ pad to termination and base
XCW02 inn gnd cparasitic c=15f
XCW03 s1p gnd cparasitic c=8f
XCW04 s1n gnd cparasitic c=8f
XCW05 e1p gnd cparasitic c=10f
XCW06 e1n gnd cparasitic c=10f
XCW07 s2p gnd cparasitic c=15f  $ stage-2 loads to stage-3 bases
XCW08 s2n gnd cparasitic c=15f
XCW09 trimp gnd cparasitic c=5f
XCW10 trimn gnd cparasitic c=5f
XCW11 outp gnd cparasitic c=15f
XCW12 outn gnd cparasitic c=15f
XCW13 t1 gnd cparasitic c=5f
XCW14 t2 gnd cparasitic c=5f
XCW15 t3 gnd cparasitic c=8f
XCW16 sfp gnd cparasitic c=10f
XCW17 sfn gnd cparasitic c=10f
XCW18 nline gnd cparasitic c=60f  $ mirror line along the buffer
XCW19 cmc gnd cparasitic c=10f
XCW20 d1p gnd cparasitic c=5f
XCW21 d1n gnd cparasitic c=5f
XCW22 s2top gnd cparasitic c=5f
XCW23 pref gnd cparasitic c=10f
XCW24 bias gnd cparasitic c=10f
.ends clkbuf
