* detector duty-cycle detector

.subckt detector clk_selp clk_seln cal_clk cmp vcc vdd gnd bias

* Two-pole filter, positive phase
XRF1P clk_selp f1p gnd rppd w=4u l=2.05u b=0 ; 150 ohm, the only load the clock sees at 20 GHz
XCF1P f1p gnd cap_cmim w=25.3u l=25.3u ; 970 fF, first pole
XRF2P f1p f2p gnd rppd w=2u l=3.45u b=0 ; 470 ohm, second pole
XCF2P f2p gnd cap_cmim w=4.5u l=4.5u ; 30 fF beside the 270 fF of the preamplifier input

* Two-pole filter, negative phase
XRF1N clk_seln f1n gnd rppd w=4u l=2.05u b=0 ; same as positive phase
XCF1N f1n gnd cap_cmim w=25.3u l=25.3u ; same as positive phase
XRF2N f1n f2n gnd rppd w=2u l=3.45u b=0 ; same as positive phase
XCF2N f2n gnd cap_cmim w=4.5u l=4.5u ; same as positive phase

* Bias mirror from the 100 uA input
XMBREF bias bias gnd gnd sg13_hv_nmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=18.3u pd=18.3u ; diode for the 100 uA, pin near 1.1 V
XMTAIL tail bias gnd gnd sg13_hv_nmos w=264u l=1u ng=132 as=76.6p ad=76.6p ps=605u pd=605u ; 33x, 3.3 mA tail for a gain of 20 at 85 C, thick oxide for 1.7 V
XMCBS vcb bias gnd gnd sg13_hv_nmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=18.3u pd=18.3u ; 1x, cascode base bias
XRCB vcc vcb gnd rppd w=1u l=16.4u b=0 ; 4.3 kohm, cascode base at vcc - 0.43 V
XCCB vcb gnd cap_cmim w=26u l=26u ; 1 pF, cascode base decoupling

* Preamplifier input pair, 32 instances per side, placed in common-centroid ABBA rows
XQAP01 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP02 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP03 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP04 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP05 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP06 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP07 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP08 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP09 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP10 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP11 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP12 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP13 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP14 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP15 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP16 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP17 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP18 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP19 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP20 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP21 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP22 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP23 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP24 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP25 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP26 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP27 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP28 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP29 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP30 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP31 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAP32 cp f2p tail gnd npn13G2 Nx=1 ; input A, own mismatch draw
XQAN01 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN02 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN03 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN04 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN05 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN06 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN07 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN08 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN09 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN10 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN11 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN12 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN13 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN14 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN15 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN16 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN17 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN18 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN19 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN20 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN21 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN22 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN23 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN24 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN25 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN26 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN27 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN28 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN29 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN30 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN31 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw
XQAN32 cn f2n tail gnd npn13G2 Nx=1 ; input B, own mismatch draw

* Cascodes keep the Miller load off the filter
XQCP1 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP2 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP3 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP4 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP5 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP6 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP7 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCP8 op vcb cp gnd npn13G2 Nx=1 ; about 200 uA each
XQCN1 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN2 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN3 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN4 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN5 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN6 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN7 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XQCN8 on vcb cn gnd npn13G2 Nx=1 ; about 200 uA each
XRLP vcc op gnd rppd w=4u l=7.1u b=0 ; 470 ohm, gain 28 with a 6 GHz pole
XRLN vcc on gnd rppd w=4u l=7.1u b=0 ; 470 ohm, gain 28 with a 6 GHz pole

* Emitter followers, 8 instances per side
XQEP1 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP2 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP3 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP4 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP5 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP6 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP7 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEP8 vcc op ep gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN1 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN2 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN3 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN4 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN5 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN6 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN7 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw
XQEN8 vcc on en gnd npn13G2 Nx=1 ; level shift, own mismatch draw

* Divider into the 1.2 V domain
* The tap is 0.28 of the follower output, so it stays below 0.9 V even with the
* follower at vcc - VBE (no bias current, or vdd still off). A PMOS comparator works there.
XRUP ep mp gnd rppd w=2u l=20u b=0 ; 2.6 kohm, 2 um wide for ratio matching
XRDP mp gnd gnd rppd w=2u l=7.6u b=0 ; 1.0 kohm, also the follower load
XRUN en mn gnd rppd w=2u l=20u b=0 ; 2.6 kohm, 2 um wide for ratio matching
XRDN mn gnd gnd rppd w=2u l=7.6u b=0 ; 1.0 kohm, also the follower load

* Clock buffers, comparator evaluates while cal_clk is low
XMK1N k1 cal_clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small load on cal_clk
XMK1P k1 cal_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; small load on cal_clk
XMK2N ck k1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u ; drives tail and resets
XMK2P ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u ; drives tail and resets

* PMOS StrongARM, input mp on the side that sets cmp
XMSAT st ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u ; tail switch, low drop
XMSA1 x1 mp st vdd sg13_lv_pmos w=16u l=0.25u ng=8 as=4.64p ad=4.64p ps=36.6u pd=36.6u ; 4 um2 for matching
XMSA2 x2 mn st vdd sg13_lv_pmos w=16u l=0.25u ng=8 as=4.64p ad=4.64p ps=36.6u pd=36.6u ; 4 um2 for matching
XMSA3 o1 o2 x1 vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; latch, longer for matching
XMSA4 o2 o1 x2 vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; latch, longer for matching
XMSA5 o1 o2 gnd gnd sg13_lv_nmos w=4u l=0.2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; latch, longer for matching
XMSA6 o2 o1 gnd gnd sg13_lv_nmos w=4u l=0.2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; latch, longer for matching
XMSR1 o1 ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; reset
XMSR2 o2 ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; reset

* NOR latch holds the decision through the reset phase
XML1P1 l1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR q
XML1P2 q qb l1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR q
XML1N1 q o2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NOR q
XML1N2 q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NOR q
XML2P1 l2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR qb
XML2P2 qb q l2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR qb
XML2N1 qb o1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NOR qb
XML2N2 qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NOR qb

* Output buffer
XMOBN cmp qb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drives the logic input
XMOBP cmp qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; drives the logic input

* Wire loads
XCW_f1p f1p gnd cparasitic c=10f ; estimated wire
XCW_f1n f1n gnd cparasitic c=10f ; estimated wire
XCW_f2p f2p gnd cparasitic c=8f ; estimated wire
XCW_f2n f2n gnd cparasitic c=8f ; estimated wire
XCW_cp cp gnd cparasitic c=10f ; estimated wire
XCW_cn cn gnd cparasitic c=10f ; estimated wire
XCW_op op gnd cparasitic c=15f ; estimated wire
XCW_on on gnd cparasitic c=15f ; estimated wire
XCW_ep ep gnd cparasitic c=10f ; estimated wire
XCW_en en gnd cparasitic c=10f ; estimated wire
XCW_mp mp gnd cparasitic c=10f ; estimated wire
XCW_mn mn gnd cparasitic c=10f ; estimated wire
XCW_tail tail gnd cparasitic c=20f ; estimated wire
XCW_vcb vcb gnd cparasitic c=10f ; estimated wire
XCW_k1 k1 gnd cparasitic c=3f ; estimated wire
XCW_ck ck gnd cparasitic c=10f ; estimated wire
XCW_x1 x1 gnd cparasitic c=3f ; estimated wire
XCW_x2 x2 gnd cparasitic c=3f ; estimated wire
XCW_o1 o1 gnd cparasitic c=3f ; estimated wire
XCW_o2 o2 gnd cparasitic c=3f ; estimated wire
XCW_q q gnd cparasitic c=3f ; estimated wire
XCW_qb qb gnd cparasitic c=3f ; estimated wire
XCW_cmp cmp gnd cparasitic c=5f ; estimated wire
XCW_cal_clk cal_clk gnd cparasitic c=20f ; estimated wire

.ends detector
