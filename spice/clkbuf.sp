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
* Every device of stages 1 and 2 and of the followers between them is four separate
* instances. A single Nx=2 device at 2 mA has about 5 mV of VBE sigma, mostly from its
* series resistances, and the chain's offset must stay inside the trim range.
XQ1PA s1n inp d1p gnd npn13G2 Nx=1  $ 1 mA of 4 mA peak
XQ1PB s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1PC s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1PD s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1NA s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1NB s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1NC s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1ND s1p inn d1n gnd npn13G2 Nx=1  $ same
XRD1P d1p t1 gnd rppd w=4u l=1.27u  $ 100 ohm, linear to about 0.4 V
XRD1N d1n t1 gnd rppd w=4u l=1.27u  $ same
* The taps are rsil, whose temperature coefficient raises the trim gain at 85 C and lowers
* it at -5 C, against the clock amplitude, which the chain's bandwidth shrinks most at the
* slow corner. The duty step then spreads 1.2 to 1 over the corners instead of 1.4 to 1.
XRTAP s1top trimp gnd rsil w=4u l=21.6u  $ 40 ohm, sets the trim gain
XRTAN s1top trimn gnd rsil w=4u l=21.6u  $ same
XR1P trimp s1p gnd rppd w=4u l=0.66u  $ 60 ohm, 100 ohm load in all
XR1N trimn s1n gnd rppd w=4u l=0.66u  $ same
XMT1 t1 nline gnd gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u  $ 4 mA tail

* stage-1 common drop
* The shared resistor lowers both loads by 0.12 V with the trim DAC's common current,
* so the low-side device, which the degeneration keeps at 0.5 mA or more at the negative
* clock peak, stays below 1.8 V VCE at the slow corner.
XRT1 vcc s1top gnd rppd w=16u l=1.33u  $ 26 ohm, 4.7 mA

* followers after stage 1
XQE1PA vcc s1p e1p gnd npn13G2 Nx=1  $ 0.5 mA of 2 mA
XQE1PB vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PC vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PD vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1NA vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NB vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NC vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1ND vcc s1n e1n gnd npn13G2 Nx=1  $ same
XME1P e1p nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ 2 mA sink
XME1N e1n nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ same

* stage 2
* The shared resistor drops the loads by 0.45 V, so stage 3 is driven without followers
* and its VCE at the crossing stays below 1.8 V at the slow corner.
XQ2PA s2n e1p t2 gnd npn13G2 Nx=1  $ 1.5 mA of 6 mA peak
XQ2PB s2n e1p t2 gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PC s2n e1p t2 gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PD s2n e1p t2 gnd npn13G2 Nx=1  $ own mismatch draw
XQ2NA s2p e1n t2 gnd npn13G2 Nx=1  $ same
XQ2NB s2p e1n t2 gnd npn13G2 Nx=1  $ same
XQ2NC s2p e1n t2 gnd npn13G2 Nx=1  $ same
XQ2ND s2p e1n t2 gnd npn13G2 Nx=1  $ same
XRC2 vcc s2top gnd rppd w=8u l=2.04u  $ 75 ohm, 0.45 V common-mode drop
XR2P s2top s2p gnd rppd w=8u l=1.88u  $ 70 ohm, four times the area against mismatch
XR2N s2top s2n gnd rppd w=8u l=1.88u  $ same
XMT2 t2 nline gnd gnd sg13_hv_nmos w=120u l=0.45u ng=12 as=34.8p ad=34.8p ps=247u pd=247u  $ 6 mA tail

* stage 3
* Stage 3 is not fully limiting at 20 GHz, so offsets from here on reach the detector
* partly as DC. Five separate instances per side and large loads keep the 3-sigma
* difference between the mean null and the crossing null small.
XQ3PA outn s2p t3 gnd npn13G2 Nx=1  $ 2 mA of 10 mA peak
XQ3PB outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PC outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PD outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PE outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3NA outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NB outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NC outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3ND outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NE outp s2n t3 gnd npn13G2 Nx=1  $ same
XR3P vcc outp gnd rppd w=64u l=12.05u  $ 50 ohm, 770 um2 for 0.05% sigma
XR3N vcc outn gnd rppd w=64u l=12.05u  $ same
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
* The cascode is wide so that its VGS at 10 mA and 85 C does not pull the follower's
* collector below its base.
XMCC cmc rep3 cmf gnd sg13_hv_nmos w=600u l=0.45u ng=60 as=174p ad=174p ps=1236u pd=1236u  $ cascode for 10 mA, low VGS
XRCP outp cmc gnd rppd w=20u l=15.12u  $ 200 ohm, splits the current, 300 um2 against mismatch
XRCN outn cmc gnd rppd w=20u l=15.12u  $ same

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
XCW25 s1top gnd cparasitic c=5f
XCW23 pref gnd cparasitic c=10f
XCW24 bias gnd cparasitic c=10f
.ends clkbuf
