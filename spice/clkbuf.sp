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

* stage 1
* The degeneration keeps stage 1 linear over the 0.6 Vppd input, so a clock offset
* leaves it as a DC offset on the clock.
* Every device of stages 1 to 3 and of the followers between them is split into separate
* Nx=1 instances (four per side in stage 1, eight in the followers and in stage 2, ten in
* stage 3). A single Nx=2 device at 2 mA has about 5 mV of VBE sigma, mostly from its
* series resistances, and the chain's offset must stay inside the trim range.
XQ1PA s1n inp d1p gnd npn13G2 Nx=1  $ 1 mA of 4 mA peak
XQ1PB s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1PC s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1PD s1n inp d1p gnd npn13G2 Nx=1  $ own mismatch draw
XQ1NA s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1NB s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1NC s1p inn d1n gnd npn13G2 Nx=1  $ same
XQ1ND s1p inn d1n gnd npn13G2 Nx=1  $ same
XRD1P d1p t1 gnd rppd w=16u l=5.9u  $ 100 ohm, linear to about 0.4 V, 94 um2 against mismatch
XRD1N d1n t1 gnd rppd w=16u l=5.9u  $ same
XR1P s1top s1p gnd rppd w=16u l=5.9u  $ 100 ohm load, 94 um2 against mismatch
XR1N s1top s1n gnd rppd w=16u l=5.9u  $ same
XMT1 t1 nline gnd gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u  $ 4 mA tail

* stage-1 common drop
* The shared resistor lowers both loads by 0.12 V, so the low-side device, which the
* degeneration keeps at 0.5 mA or more at the negative clock peak, stays below 1.8 V
* VCE at the slow corner.
XRT1 vcc s1top gnd rppd w=16u l=1.6u  $ 30 ohm, 4 mA

* followers after stage 1
XQE1PA vcc s1p e1p gnd npn13G2 Nx=1  $ 0.25 mA of 2 mA
XQE1PB vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PC vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PD vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PE vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PF vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PG vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1PH vcc s1p e1p gnd npn13G2 Nx=1  $ own mismatch draw
XQE1NA vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NB vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NC vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1ND vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NE vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NF vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NG vcc s1n e1n gnd npn13G2 Nx=1  $ same
XQE1NH vcc s1n e1n gnd npn13G2 Nx=1  $ same
XME1P e1p nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ 2 mA sink
XME1N e1n nline gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u  $ same

* stage 2
* Stage 2 is degenerated as well, so the clock reaches the input of stage 3, the final
* stage, as a sine plus a DC offset. The trim current enters taps of the stage-2 loads
* and cancels that offset on the same waveform. The emitter capacitor lifts the gain at
* 20 GHz above the DC gain, so offsets from the input to here weigh less against the
* clock. The shared resistor drops the loads by about 0.5 V, so stage 3 is driven without
* followers and its VCE at the crossing stays below 1.8 V at the slow corner.
XQ2PA s2n e1p d2p gnd npn13G2 Nx=1  $ 1.25 mA of 10 mA peak
XQ2PB s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PC s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PD s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PE s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PF s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PG s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2PH s2n e1p d2p gnd npn13G2 Nx=1  $ own mismatch draw
XQ2NA s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NB s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NC s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2ND s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NE s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NF s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NG s2p e1n d2n gnd npn13G2 Nx=1  $ same
XQ2NH s2p e1n d2n gnd npn13G2 Nx=1  $ same
* The degeneration is rsil like the loads, so the DC gain to the trim taps holds over the
* corners. With rppd it rose 9 % at the fast corner, where the chain's offset and the clock
* offset then needed more codes than the trim has.
XRD2P d2p t2 gnd rsil w=4u l=21.7u  $ 40 ohm, DC gain near one
XRD2N d2n t2 gnd rsil w=4u l=21.7u  $ same
XCE2 d2p d2n cap_cmim w=11.5u l=11.5u  $ 0.2 pF, zero near 10 GHz with the 80 ohm between emitters
XRC2 vcc s2top gnd rppd w=16u l=2.5u  $ 45 ohm, 0.5 V common-mode drop
* The taps are rsil, whose temperature coefficient raises the trim gain at 85 C and
* lowers it at -5 C, against the clock amplitude, which the chain's bandwidth shrinks
* most at the slow corner.
XRTAP s2top trimp gnd rsil w=4u l=23.3u  $ 43 ohm, sets the trim gain
XRTAN s2top trimn gnd rsil w=4u l=23.3u  $ same
XR2P trimp s2p gnd rppd w=16u l=0.25u  $ 8 ohm, hides the DAC's drain capacitance
XR2N trimn s2n gnd rppd w=16u l=0.25u  $ same
XMT2 t2 nline gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=58p ad=58p ps=412u pd=412u  $ 10 mA tail

* stage 3
* Stage 3 is not fully limiting at 20 GHz, so offsets after its input reach the detector
* partly as DC, which the trim cannot cancel on the same waveform. Large loads keep that
* part small.
XQ3PA outn s2p t3 gnd npn13G2 Nx=1  $ 1 mA of 10 mA peak
XQ3PB outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PC outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PD outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PE outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PF outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PG outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PH outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PI outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3PJ outn s2p t3 gnd npn13G2 Nx=1  $ own mismatch draw
XQ3NA outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NB outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NC outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3ND outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NE outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NF outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NG outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NH outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NI outp s2n t3 gnd npn13G2 Nx=1  $ same
XQ3NJ outp s2n t3 gnd npn13G2 Nx=1  $ same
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
XCW09 trimp gnd cparasitic c=5f  $ stage-2 taps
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
XCW26 d2p gnd cparasitic c=5f
XCW27 d2n gnd cparasitic c=5f
XCW25 s1top gnd cparasitic c=5f
XCW23 pref gnd cparasitic c=10f
XCW24 bias gnd cparasitic c=10f
.ends clkbuf
