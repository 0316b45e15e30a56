* core  selector quad, cascodes and final clock followers
.subckt core clkp clkn clk_selp clk_seln ef_sinkp ef_sinkn i1p i1n i2p i2n vcasc outp outn dump_p dump_n vcc gnd

* final emitter followers
* Two separate instances per side keep the 15 mA bias plus the charging peak below the knee.
XQEP1 vcc clkp ef_sinkp gnd npn13G2 Nx=6  $ 7.5 mA of 15 mA, about 12 mA peak
XQEP2 vcc clkp ef_sinkp gnd npn13G2 Nx=6  $ same
XQEN1 vcc clkn ef_sinkn gnd npn13G2 Nx=6  $ same
XQEN2 vcc clkn ef_sinkn gnd npn13G2 Nx=6  $ same

* clock taps
* The small series resistance damps the follower against the capacitive quad load.
XRKP ef_sinkp clk_selp gnd rsil w=4u l=1u  $ about 4 ohm
XRKN ef_sinkn clk_seln gnd rsil w=4u l=1u  $ same

* selector quad, TAS1 to the output while clk_selp is high
XQ1 cas_op clk_selp i1p gnd npn13G2 Nx=8  $ 14.3 mA peak against an 18 mA knee
XQ2 cas_dp clk_seln i1p gnd npn13G2 Nx=8  $ same
XQ3 cas_on clk_selp i1n gnd npn13G2 Nx=8  $ same
XQ4 cas_dn clk_seln i1n gnd npn13G2 Nx=8  $ same

* selector quad, TAS2 to the output while clk_seln is high
XQ5 cas_op clk_seln i2p gnd npn13G2 Nx=8  $ same
XQ6 cas_dp clk_selp i2p gnd npn13G2 Nx=8  $ same
XQ7 cas_on clk_seln i2n gnd npn13G2 Nx=8  $ same
XQ8 cas_dn clk_selp i2n gnd npn13G2 Nx=8  $ same

* output common-base pair
XQOP outp vcasc cas_op gnd npn13G2 Nx=8  $ 14.3 mA peak
XQON outn vcasc cas_on gnd npn13G2 Nx=8  $ same

* dummy common-base pair
XQDP dump_p vcasc cas_dp gnd npn13G2 Nx=8  $ matches the output pair
XQDN dump_n vcasc cas_dn gnd npn13G2 Nx=8  $ same

* wire loads
XCKP clkp gnd cparasitic c=10f  $ stage-3 output to follower bases
XCKN clkn gnd cparasitic c=10f
XCEP ef_sinkp gnd cparasitic c=15f  $ follower emitters and sink wire
XCEN ef_sinkn gnd cparasitic c=15f
XCSP clk_selp gnd cparasitic c=30f  $ balanced taps to four quad bases
XCSN clk_seln gnd cparasitic c=30f
XC1P i1p gnd cparasitic c=10f  $ quad emitter rails
XC1N i1n gnd cparasitic c=10f
XC2P i2p gnd cparasitic c=10f
XC2N i2n gnd cparasitic c=10f
XCOP cas_op gnd cparasitic c=12f  $ quad collectors to cascode emitters
XCON cas_on gnd cparasitic c=12f
XCDP cas_dp gnd cparasitic c=12f
XCDN cas_dn gnd cparasitic c=12f
XCBS vcasc gnd cparasitic c=10f  $ cascode base rail
XCQP outp gnd cparasitic c=15f  $ output collectors to pad wire
XCQN outn gnd cparasitic c=15f
XCUP dump_p gnd cparasitic c=10f
XCUN dump_n gnd cparasitic c=10f
.ends core
