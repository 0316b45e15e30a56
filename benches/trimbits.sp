* trimbits  trim DAC bit weights into the clock buffer taps

* supplies
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iiref vcc iref 100u

* bias, TAS and core as in the top level
xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd 0 bias
xtas1 in1p in1n vcm tas1p tas1n vcc 0 tas
xtas2 in2p in2n vcm tas2p tas2n vcc 0 tas
xcore clk3p clk3n clk_selp clk_seln ef_sinkp ef_sinkn tas1p tas1n tas2p tas2n vcasc outp outn dump_p dump_n
+ vcc 0 core
xclkbuf clkp clkn vcmc trimp trimn clk3p clk3n ef_sinkp ef_sinkn vcc 0 ib_clk clkbuf
xtrimdac trim5 trim4 trim3 trim2 trim1 trim0 dacp dacn vcc vdd 0 ib_dac trimdac

* sense the DAC output currents
vsensep trimp dacp 0
vsensen trimn dacn 0

* quiet DAC inputs through their terminations
rin1p in1p vcm 50
rin1n in1n vcm 50
rin2p in2p vcm 50
rin2n in2n vcm 50

* output lines and dummy loads
xrbackp vcc outp 0 rsil w=4u l=27.4u
xrbackn vcc outn 0 rsil w=4u l=27.4u
rlinep outp vcc 50
rlinen outn vcc 50
xrdumpp vcc dump_p 0 rsil w=4u l=13u
xrdumpn vcc dump_n 0 rsil w=4u l=13u

* wires between cells
xwclk3p clk3p 0 cparasitic c=15f
xwclk3n clk3n 0 cparasitic c=15f
xwtrimp trimp 0 cparasitic c=25f
xwtrimn trimn 0 cparasitic c=25f
xwdetp clk_selp 0 cparasitic c=10f
xwdetn clk_seln 0 cparasitic c=10f
xwsinkp ef_sinkp 0 cparasitic c=10f
xwsinkn ef_sinkn 0 cparasitic c=10f

* detector input filter as the clock load
xdetp1 clk_selp detp1 0 rppd w=4u l=2.05u
xcdetp1 detp1 0 cap_cmim w=16.3u l=16.3u
xdetp2 detp1 detp2 0 rppd w=4u l=2.9u
xcdetp2 detp2 0 cap_cmim w=13.7u l=13.7u
xdetn1 clk_seln detn1 0 rppd w=4u l=2.05u
xcdetn1 detn1 0 cap_cmim w=16.3u l=16.3u
xdetn2 detn1 detn2 0 rppd w=4u l=2.9u
xcdetn2 detn2 0 cap_cmim w=13.7u l=13.7u

* clock pins held at vcmc through the source resistance
rclkp vcmc clkp 50
rclkn vcmc clkn 50

* trim code, set before each operating point
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsensep) i(vsensen)
let vhigh = @vvdd[dc]
set vhigh = "$&vhigh"

* differential DAC current at codes 0, 1, 2, 4, 8, 16, 32, 31 and 63
set codes = ( 0 1 2 4 8 16 32 31 63 )
set currents = ( )
foreach code $codes
  let rest = $code
  let bit = floor(rest/32)
  let rest = rest - 32*bit
  let level = bit*$vhigh
  alter vtrim5 dc = $&level
  let bit = floor(rest/16)
  let rest = rest - 16*bit
  let level = bit*$vhigh
  alter vtrim4 dc = $&level
  let bit = floor(rest/8)
  let rest = rest - 8*bit
  let level = bit*$vhigh
  alter vtrim3 dc = $&level
  let bit = floor(rest/4)
  let rest = rest - 4*bit
  let level = bit*$vhigh
  alter vtrim2 dc = $&level
  let bit = floor(rest/2)
  let rest = rest - 2*bit
  let level = bit*$vhigh
  alter vtrim1 dc = $&level
  let level = rest*$vhigh
  alter vtrim0 dc = $&level
  op
  let current = (i(vsensep) - i(vsensen))*1e6
  echo "trimbits: code $code, differential current $&current uA"
  set currents = ( $currents $&current )
  destroy all
end

* bit weights against the mean LSB over the full scale
let value = vector(9)
let k = 0
foreach current $currents
  let value[k] = $current
  let k = k + 1
end
let lsb = (value[8] - value[0])/63
let weight = vector(6)
let k = 0
while k < 6
  let weight[k] = (value[k + 1] - value[0])/lsb
  let k = k + 1
end
let trim_bit0_weight_lsb = weight[0]
let trim_bit1_weight_lsb = weight[1]
let trim_bit2_weight_lsb = weight[2]
let trim_bit3_weight_lsb = weight[3]
let trim_bit4_weight_lsb = weight[4]
let trim_bit5_weight_lsb = weight[5]
echo "trim_bit0_weight_lsb = $&trim_bit0_weight_lsb"
echo "trim_bit1_weight_lsb = $&trim_bit1_weight_lsb"
echo "trim_bit2_weight_lsb = $&trim_bit2_weight_lsb"
echo "trim_bit3_weight_lsb = $&trim_bit3_weight_lsb"
echo "trim_bit4_weight_lsb = $&trim_bit4_weight_lsb"
echo "trim_bit5_weight_lsb = $&trim_bit5_weight_lsb"

* largest error of a bit against its binary weight
let worst = 0
let k = 0
while k < 6
  let error = weight[k] - 2^k
  if abs(error) gt abs(worst)
    let worst = error
  end
  let k = k + 1
end
let trim_lsb_ua = lsb
let trim_bit_error_lsb = worst
let trim_dnl_mid_lsb = (value[6] - value[7])/lsb - 1
echo "trim_lsb_ua = $&trim_lsb_ua"
echo "trim_bit_error_lsb = $&trim_bit_error_lsb"
echo "trim_dnl_mid_lsb = $&trim_dnl_mid_lsb"
echo "trimbits: done"
.endc
.end
