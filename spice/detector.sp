* detector  duty-cycle detector

.subckt detector clk_selp clk_seln cal_clk cmp vcc vdd gnd bias

* Two-pole filter, positive phase
XRF1P clk_selp f1p gnd rppd w=4u l=2.05u b=0 $ 150 ohm, the only load the clock sees at 20 GHz
XCF1P f1p gnd cap_cmim w=16.3u l=16.3u $ 401 fF, first pole
XRF2P f1p f2p gnd rppd w=4u l=2.9u b=0 $ 198 ohm, second pole with about 280 fF of preamplifier input

* Two-pole filter, negative phase
XRF1N clk_seln f1n gnd rppd w=4u l=2.05u b=0 $ 150 ohm, the only load the clock sees at 20 GHz
XCF1N f1n gnd cap_cmim w=16.3u l=16.3u $ 401 fF, first pole
XRF2N f1n f2n gnd rppd w=4u l=2.9u b=0 $ 198 ohm, second pole with about 280 fF of preamplifier input

* Tail mirror
* Bipolar devices keep the mirror line near 100 fF, so the tail follows the bias input within 1 ns.
XQTR bias bias tref gnd npn13G2 Nx=1 $ 100 uA reference diode, pin near 1.1 V
XRTR tref gnd gnd rppd w=1u l=7.7u b=0 $ 2 kohm, 0.2 V of degeneration sets the ratio
XQT1 tail bias temit gnd npn13G2 Nx=8 $ 8 units of the 33, VCE under 1.4 V at the fast corner
XQT2 tail bias temit gnd npn13G2 Nx=8 $ 8 units of the 33
XQT3 tail bias temit gnd npn13G2 Nx=8 $ 8 units of the 33
XQT4 tail bias temit gnd npn13G2 Nx=8 $ 8 units of the 33
XRTE temit gnd gnd rppd w=10u l=2.3u b=0 $ 61 ohm, 1/33 of the reference resistor

* Cascode base divider
* The capacitors divide vcc in the same ratio as the resistors, so vcb is at its level from the first
* moment of the supply ramp and needs no bias current.
XRCB1 vcc vcb gnd rppd w=4u l=23.5u b=0 $ 1.54 kohm, vcb at 0.81 vcc
XRCB2 vcb gnd gnd rppd w=1u l=25.8u b=0 $ 6.71 kohm, 400 uA divider
XCCB1 vcc vcb cap_cmim w=26u l=26u $ 1.0 pF, compensates the divider
XCCB2 vcb gnd cap_cmim w=12.4u l=12.4u $ 0.23 pF, ratio of the resistors

* Preamplifier input pair, 32 instances per side, placed in common-centroid ABBA rows
XQAP01 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP02 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP03 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP04 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP05 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP06 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP07 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP08 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP09 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP10 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP11 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP12 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP13 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP14 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP15 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP16 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP17 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP18 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP19 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP20 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP21 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP22 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP23 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP24 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP25 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP26 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP27 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP28 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP29 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP30 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP31 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAP32 cp f2p tail gnd npn13G2 Nx=1 $ input A, own mismatch draw
XQAN01 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN02 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN03 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN04 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN05 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN06 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN07 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN08 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN09 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN10 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN11 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN12 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN13 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN14 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN15 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN16 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN17 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN18 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN19 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN20 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN21 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN22 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN23 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN24 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN25 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN26 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN27 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN28 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN29 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN30 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN31 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw
XQAN32 cn f2n tail gnd npn13G2 Nx=1 $ input B, own mismatch draw

* Cascodes keep the Miller load off the filter
* Their area spread only moves alpha, so each side is one device.
XQCP op vcb cp gnd npn13G2 Nx=8 $ about 1.6 mA
XQCN on vcb cn gnd npn13G2 Nx=8 $ about 1.6 mA
* A fully steered tail pulls one load down by twice the balanced drop. The drop is kept near
* 0.5 V at the slow corner, so that the cascodes and the input pair stay within 0.4 V of forward
* bias and the followers under 1.8 V even then.
XRLP vcc op gnd rppd w=8u l=9.45u b=0 $ 309 ohm, 0.5 V drop at the slow corner, 74 um2 against load mismatch
XRLN vcc on gnd rppd w=8u l=9.45u b=0 $ 309 ohm, 0.5 V drop at the slow corner, 74 um2 against load mismatch

XCOP op gnd cap_cmim w=6.3u l=6.3u $ 60 fF, output pole near 5 GHz against clock ripple
XCON on gnd cap_cmim w=6.3u l=6.3u $ 60 fF, output pole near 5 GHz against clock ripple

* Emitter followers, 4 instances per side
XQEP1 fc op ep gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEP2 fc op ep gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEP3 fc op ep gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEP4 fc op ep gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEN1 fc on en gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEN2 fc on en gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEN3 fc on en gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XQEN4 fc on en gnd npn13G2 Nx=2 $ level shift, own mismatch draw
XRFC vcc fc gnd rppd w=8u l=3u b=0 $ 98 ohm, follower VCE under 1.8 V with the tail fully steered

* Divider into the 1.2 V domain
* The tap is 0.4 of the follower output. With no bias current the followers sit at vcc - VBE and
* the tap stays below vdd at every corner. Large resistors keep the ratio error small, because the
* tap carries 0.4 of the follower level and a ratio error shows up as comparator offset.
* The tap resistance is held near 430 ohm, because every reset of the comparator lifts both taps
* through the input pair, and with iref absent that kick sets the highest gate voltage.
XRUP ep mp gnd rppd w=11.3u l=46.7u b=0 $ 1.07 kohm, 528 um2 for ratio matching
XRDP mp gnd gnd rppd w=11.3u l=31.1u b=0 $ 0.72 kohm, also the follower load
XRUN en mn gnd rppd w=11.3u l=46.7u b=0 $ 1.07 kohm, 528 um2 for ratio matching
XRDN mn gnd gnd rppd w=11.3u l=31.1u b=0 $ 0.72 kohm, also the follower load

* Logic rail
* Every CMOS output overshoots its own supply for a few picoseconds through the gate-drain
* capacitance of its devices. The clock, reset, inverter and latch stages therefore run
* from vdl, about 60 mV below vdd, so that no gate they drive rises above vdd. The StrongARM
* core stays on vdd. The divider current keeps vdl from following the logic current.
XRV1 vdd vdl gnd rppd w=4u l=2.3u b=0 $ 0.15 kohm
XRV2 vdl gnd gnd rppd w=4u l=43.8u b=0 $ 2.85 kohm, 0.4 mA, vdl at 0.95 vdd
XCV vdl gnd cap_cmim w=26u l=26u $ 1.0 pF, holds vdl through each clock edge

* Comparator clock, high while cal_clk is low
XMCKN ck cal_clk gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ one stage, ck is at vdd/2 30 to 55 ps after the edge
XMCKP ck cal_clk vdl vdl sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=17.2u pd=17.2u $ drives the tail and the resets

* StrongARM latch
* The wide input pair runs at a low overdrive, so its gain ahead of the latch is high and the
* latch devices add little offset. The inner nodes x1 and x2 have no reset. In reset they charge
* through the latch NMOS to the same level, and a reset to vdd let the latch NMOS threshold
* mismatch set the moment each output started to fall.
XMT tl ck gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=3.48p ad=3.48p ps=26.3u pd=26.3u $ 12 um, more current speeds the decision and raises the offset
XMI1 x1 mp tl gnd sg13_lv_nmos w=64u l=0.25u ng=8 as=18.6p ad=18.6p ps=133u pd=133u $ 16 um2 against input offset
XMI2 x2 mn tl gnd sg13_lv_nmos w=64u l=0.25u ng=8 as=18.6p ad=18.6p ps=133u pd=133u $ 16 um2 against input offset
XMLN1 o1 o2 x1 gnd sg13_lv_nmos w=8u l=0.2u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u $ latch, 1.6 um2 against latch offset
XMLN2 o2 o1 x2 gnd sg13_lv_nmos w=8u l=0.2u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u $ latch, 1.6 um2 against latch offset
XMLP1 o1 o2 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u $ strong enough to regenerate at the slow corner, weak enough to act late
XMLP2 o2 o1 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u $ strong enough to regenerate at the slow corner, weak enough to act late
XMR1 o1 ck vdl vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ output reset to vdl within the reset phase after a decision, well on vdd
XMR2 o2 ck vdl vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ output reset to vdl, well on vdd
XMEQ o1 ck o2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=7.16u pd=7.16u $ equalizes the outputs, so no decision is remembered

* Output inverters
* The winning output dips to about vdd/2 before it recovers. The inverters have a threshold below
* that dip, and both start every decision from the same state.
XMIAN r1 o1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIAP r1 o1 vdl vdl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMIBN r2 o2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIBP r2 o2 vdl vdl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Output latch holds the decision through the reset phase
* Each inverter output pulls one side of a cross-coupled pair low through an NMOS twice as strong as
* the PMOS it overpowers, and cmp is a latch node itself. A partial rise of the winning inverter
* during the dip is undone by the losing side, which always ends high.
XMSQ cmp r1 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.7u pd=13.7u $ clears cmp
XMSB qb r2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ sets cmp through qb
XMKAN cmp qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMKAP cmp qb vdl vdl sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.7u pd=13.7u $ drives the logic input
XMKBN qb cmp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMKBP qb cmp vdl vdl sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* Wire loads
XCW_f1p f1p gnd cparasitic c=10f $ estimated wire
XCW_f1n f1n gnd cparasitic c=10f $ estimated wire
XCW_f2p f2p gnd cparasitic c=8f $ estimated wire
XCW_f2n f2n gnd cparasitic c=8f $ estimated wire
XCW_cp cp gnd cparasitic c=10f $ estimated wire
XCW_cn cn gnd cparasitic c=10f $ estimated wire
XCW_op op gnd cparasitic c=15f $ estimated wire
XCW_on on gnd cparasitic c=15f $ estimated wire
XCW_ep ep gnd cparasitic c=10f $ estimated wire
XCW_en en gnd cparasitic c=10f $ estimated wire
XCW_fc fc gnd cparasitic c=10f $ estimated wire
XCW_mp mp gnd cparasitic c=15f $ estimated wire
XCW_mn mn gnd cparasitic c=15f $ estimated wire
XCW_tail tail gnd cparasitic c=20f $ estimated wire
XCW_temit temit gnd cparasitic c=10f $ estimated wire
XCW_vcb vcb gnd cparasitic c=10f $ estimated wire
XCW_bias bias gnd cparasitic c=10f $ estimated wire
XCW_ck ck gnd cparasitic c=10f $ estimated wire
XCW_tl tl gnd cparasitic c=8f $ estimated wire
XCW_x1 x1 gnd cparasitic c=5f $ estimated wire
XCW_x2 x2 gnd cparasitic c=5f $ estimated wire
XCW_o1 o1 gnd cparasitic c=4f $ estimated wire
XCW_o2 o2 gnd cparasitic c=4f $ estimated wire
XCW_r1 r1 gnd cparasitic c=3f $ estimated wire
XCW_r2 r2 gnd cparasitic c=3f $ estimated wire
XCW_qb qb gnd cparasitic c=3f $ estimated wire
XCW_cmp cmp gnd cparasitic c=5f $ estimated wire
XCW_cal_clk cal_clk gnd cparasitic c=20f $ estimated wire
XCW_vdl vdl gnd cparasitic c=10f $ estimated wire

.ends detector
