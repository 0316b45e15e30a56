* trimdac  6-bit trim current DAC
.subckt trimdac trim5 trim4 trim3 trim2 trim1 trim0 outp outn vcc vdd gnd bias

* reference stack
* The pin current sets both the unit gate line and the cascode gates, so the rails sit near
* the reference diode's drain. Both devices are wide to keep the pin below 1.5 V at the
* slow corner.
XMRC bias bias nref gnd sg13_hv_nmos w=60u l=0.45u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u  $ cascode replica, 100 uA in weak inversion
XMRU nref nref gnd gnd sg13_lv_nmos w=12u l=0.5u ng=8 as=3.48p ad=3.48p ps=28.64u pd=28.64u  $ eight units, 12.5 uA per unit

* output cascodes
XMCP outp bias railp gnd sg13_hv_nmos w=60u l=0.45u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u  $ 0.33 mA at mid code
XMCN outn bias railn gnd sg13_hv_nmos w=60u l=0.45u ng=6 as=17.4p ad=17.4p ps=123.5u pd=123.5u  $ same

* bit 5, 32 units
* Each pull-up is stronger than its pull-down, so the switches make before they break,
* and the drivers scale with the switch so every bit settles within about 0.4 ns.
XMIA5 trim5n trim5 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ pull-down
XMIB5 trim5n trim5 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=36.6u pd=36.6u  $ pull-up
XMIC5 trim5p trim5n gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ pull-down
XMID5 trim5p trim5n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=36.6u pd=36.6u  $ pull-up
XMSP5 railp trim5p unit5 gnd sg13_lv_nmos w=32u l=0.13u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u  $ switch
XMSN5 railn trim5n unit5 gnd sg13_lv_nmos w=32u l=0.13u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u  $ switch
XMU5 unit5 nref gnd gnd sg13_lv_nmos w=48u l=0.5u ng=32 as=13.92p ad=13.92p ps=114.6u pd=114.6u  $ 32 units

* bit 4, 16 units
XMIA4 trim4n trim4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-down
XMIB4 trim4n trim4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.3u pd=18.3u  $ pull-up
XMIC4 trim4p trim4n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-down
XMID4 trim4p trim4n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.3u pd=18.3u  $ pull-up
XMSP4 railp trim4p unit4 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u  $ switch
XMSN4 railn trim4n unit4 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u  $ switch
XMU4 unit4 nref gnd gnd sg13_lv_nmos w=24u l=0.5u ng=16 as=6.96p ad=6.96p ps=57.28u pd=57.28u  $ 16 units

* bit 3, 8 units
XMIA3 trim3n trim3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ pull-down
XMIB3 trim3n trim3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ pull-up
XMIC3 trim3p trim3n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ pull-down
XMID3 trim3p trim3n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ pull-up
XMSP3 railp trim3p unit3 gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u  $ switch
XMSN3 railn trim3n unit3 gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u  $ switch
XMU3 unit3 nref gnd gnd sg13_lv_nmos w=12u l=0.5u ng=8 as=3.48p ad=3.48p ps=28.64u pd=28.64u  $ 8 units

* bit 2, 4 units
XMIA2 trim2n trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMIB2 trim2n trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMIC2 trim2p trim2n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMID2 trim2p trim2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMSP2 railp trim2p unit2 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ switch
XMSN2 railn trim2n unit2 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ switch
XMU2 unit2 nref gnd gnd sg13_lv_nmos w=6u l=0.5u ng=4 as=1.74p ad=1.74p ps=14.32u pd=14.32u  $ 4 units

* bit 1, 2 units
XMIA1 trim1n trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMIB1 trim1n trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMIC1 trim1p trim1n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMID1 trim1p trim1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMSP1 railp trim1p unit1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ switch
XMSN1 railn trim1n unit1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ switch
XMU1 unit1 nref gnd gnd sg13_lv_nmos w=3u l=0.5u ng=2 as=0.87p ad=0.87p ps=7.16u pd=7.16u  $ 2 units

* bit 0, 1 unit
XMIA0 trim0n trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMIB0 trim0n trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMIC0 trim0p trim0n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pull-down
XMID0 trim0p trim0n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up
XMSP0 railp trim0p unit0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch
XMSN0 railn trim0n unit0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch
XMU0 unit0 nref gnd gnd sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ one unit

* keep-alive and half-scale offset
* Eight units always flow into each rail, so neither cascode falls into deep weak
* inversion at the end codes, where its source settled in about 1 ns, and one more
* flows into outn, so code 100000 leaves no differential current.
XMSY railp vdd unity gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u  $ matches a bit-3 switch
XMUY unity nref gnd gnd sg13_lv_nmos w=12u l=0.5u ng=8 as=3.48p ad=3.48p ps=28.64u pd=28.64u  $ 8 units
XMSX railn vdd unitx gnd sg13_lv_nmos w=9u l=0.13u ng=5 as=2.61p ad=2.61p ps=20.9u pd=20.9u  $ bit-3 switch plus one unit
XMUX unitx nref gnd gnd sg13_lv_nmos w=13.5u l=0.5u ng=9 as=3.915p ad=3.915p ps=32.22u pd=32.22u  $ 9 units

* wire loads
XCW1 railp gnd cparasitic c=20f  $ switch drains along the array
XCW2 railn gnd cparasitic c=20f
XCW3 nref gnd cparasitic c=20f
XCW4 outp gnd cparasitic c=5f
XCW5 outn gnd cparasitic c=5f
XCW6 bias gnd cparasitic c=10f
.ends trimdac
