* bias  reference mirrors and common-mode levels
.subckt bias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd gnd

* reference mirror
* Narrow units keep the gate lines small, and 400 uA charges the pmos line, so the
* mirrors settle within a few nanoseconds of iref.
XMR iref iref gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u  $ 100 uA reference diode
XMS pref iref gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u  $ 400 uA, fast pmos gate line

* sources from vcc
XMPR pref pref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u  $ 400 uA pmos diode
XMP1 ib_clk pref vcc vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u  $ 100 uA to clkbuf
XMP2 ib_dac pref vcc vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u  $ 100 uA to trimdac
XMP3 ib_det pref vcc vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u  $ 100 uA to detector
XMP4 rep_top pref vcc vcc sg13_hv_pmos w=45u l=1u ng=9 as=13.1p ad=13.1p ps=95.2u pd=95.2u  $ 0.9 mA into the replica

* TAS replica
* One tenth of a TAS side at the same current density, so vcm sets 9 mA per side.
XQRD rep_top rep_top rep_mid gnd npn13G2 Nx=1  $ cancels the follower VBE
XQRR rep_mid rep_mid rep_em gnd npn13G2 Nx=1  $ one tenth of a TAS side, five Nx=2 instances
XRRE rep_em gnd gnd rppd w=2.2u l=2u  $ ten times the TAS degeneration
XCRT rep_top gnd cap_cmim w=14u l=14u  $ quiet follower base, 0.3 pF

* vcm follower
* The collector resistor keeps VCE below 1.8 V at the fast corner.
XRFC vcc vcm_col gnd rppd w=4u l=8.2u  $ about 550 ohm
XQVF vcm_col rep_top vcm gnd npn13G2 Nx=2  $ 1.8 mA, the density of the replica diode
XRFE vcm gnd gnd rppd w=4u l=9.9u  $ about 650 ohm, 1.7 mA load
XCVM vcm gnd cap_cmim w=25u l=25u  $ 0.94 pF

* vcmc follower
* The base sits at vcc, so vcmc is vcc less one VBE at low density (about vcc - 0.82 V).
* A lower vcmc puts the stage-1 low-side device of the clock buffer over 1.8 V VCE.
XRMA vcc vcmc_set gnd rppd w=4u l=0.6u  $ 56 ohm base stopper
XQMF vcc vcmc_set vcmc gnd npn13G2 Nx=8  $ 2 mA at a quarter of the usual density
XRME vcmc gnd gnd rppd w=2u l=8.7u  $ about 1.17 kohm, 2 mA load
XCVC vcmc gnd cap_cmim w=30u l=30u  $ 1.35 pF

* vcasc divider
* A divider from vcc holds vcc - 0.19 V without waiting for iref.
XRCA vcc vcasc gnd rppd w=4u l=2.6u  $ about 185 ohm
XRCB vcasc gnd gnd rppd w=2u l=23.5u  $ about 3.1 kohm
XCCA vcasc vcc cap_cmim w=40u l=40u  $ 2.4 pF, tracks vcc

* wire loads
XCW1 vcm gnd cparasitic c=20f
XCW2 vcmc gnd cparasitic c=20f
XCW3 vcasc gnd cparasitic c=20f
.ends bias
