* hoimux top level
.subckt hoimux vcc vdd gnd iref in1p in1n in2p in2n vcm vcmc clkp clkn outp outn
+ cal_clk trim5 trim4 trim3 trim2 trim1 trim0 cmp

* bias from the reference current
xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd gnd bias

* signal path
xtas1 in1p in1n vcm tas1p tas1n vcc gnd tas
xtas2 in2p in2n vcm tas2p tas2n vcc gnd tas
xcore clk3p clk3n clk_selp clk_seln ef_sinkp ef_sinkn tas1p tas1n tas2p tas2n vcasc outp outn dump_p dump_n
+ vcc gnd core

* clock path and trim
xclkbuf clkp clkn vcmc trimp trimn clk3p clk3n ef_sinkp ef_sinkn vcc gnd ib_clk clkbuf
xtrimdac trim5 trim4 trim3 trim2 trim1 trim0 trimp trimn vcc vdd gnd ib_dac trimdac
xdetector clk_selp clk_seln cal_clk cmp vcc vdd gnd ib_det detector

* output back termination, 50 ohm per side
xrbackp vcc outp gnd rsil w=4u l=27.4u
xrbackn vcc outn gnd rsil w=4u l=27.4u

* dummy loads, matched to the 25 ohm that the output sees
xrdumpp vcc dump_p gnd rsil w=4u l=13u
xrdumpn vcc dump_n gnd rsil w=4u l=13u

* wires between cells
xwtas1p tas1p gnd cparasitic c=20f
xwtas1n tas1n gnd cparasitic c=20f
xwtas2p tas2p gnd cparasitic c=20f
xwtas2n tas2n gnd cparasitic c=20f
xwclk3p clk3p gnd cparasitic c=15f
xwclk3n clk3n gnd cparasitic c=15f
xwtrimp trimp gnd cparasitic c=25f
xwtrimn trimn gnd cparasitic c=25f
xwdetp clk_selp gnd cparasitic c=10f
xwdetn clk_seln gnd cparasitic c=10f
xwsinkp ef_sinkp gnd cparasitic c=10f
xwsinkn ef_sinkn gnd cparasitic c=10f
xwoutp outp gnd cparasitic c=40f
xwoutn outn gnd cparasitic c=40f
xwcasc vcasc gnd cparasitic c=20f
.ends hoimux
