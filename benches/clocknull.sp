* clocknull  detector null against crossing null of the clock chain, short form

* supplies at their final values, so each window starts from its operating point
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
xtrimdac trim5 trim4 trim3 trim2 trim1 trim0 trimp trimn vcc vdd 0 ib_dac trimdac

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

* clock source, 0.6 Vppd at the pins behind 50 ohm
* The second sine of each side cancels the first with a 25 ps decay, so the clock
* grows smoothly from the operating point and leaves no start-up kick in the chain.
vsinp sinp vcmc sin(0 0.3 20g 0 0 0)
vrampp sinr sinp sin(0 -0.3 20g 0 4e10 0)
vsinn sinn vcmc sin(0 -0.3 20g 0 0 0)
vrampn sinnr sinn sin(0 0.3 20g 0 4e10 0)
rclkp srcp clkp 50
rclkn srcn clkn 50

* clock offset, stepped at the start of each window from the value that balances
* stage 3 at the operating point
vosp srcp sinr pulse(0 0 0 20p 20p 1n 2n)
vosn srcn sinnr pulse(0 0 0 20p 20p 1n 2n)

* trim code, set before each window
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk_selp) v(clk_seln) v(xclkbuf.s2p) v(xclkbuf.s2n) v(clk3p) v(clk3n)
let vhigh = @vvdd[dc]
set vhigh = "$&vhigh"

* Each offset source carries the full pin offset, because the 50 ohm source and the
* termination halve the difference between them. Every window starts from an operating
* point at which stage 3 is balanced. An operating point with stage 3 switched over
* heats one side, and the npn13G2 thermal time constant of about 5 ns would carry that
* offset through the whole window. Results are kept in variables, which outlive the plots.

* steps 0 to 2 probe the DC offset at the input of stage 3 (code 32 at +15 and -15 mV,
* code 48 at +15 mV), steps 3 to 5 are the windows (+15 mV near its null and two codes
* off, -15 mV near its null)
set code = 32
set target = 0.015
set start = 0.015
let step = 0
while step < 6
  if step = 1
    set code = 32
    set target = -0.015
    set start = -0.015
  end
  if step = 2
    set code = 48
    set target = 0.015
    set start = 0.015
  end
  if step = 3
    set code = $code0
    set target = 0.015
    set start = $start0
  end
  if step = 4
    set code = $code1
    set target = 0.015
    set start = $start1
  end
  if step = 5
    set code = $code2
    set target = -0.015
    set start = $start2
  end

  * set the code and the clock offset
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
  let osp = $start
  let osv = $target
  let osp_n = -osp
  let osv_n = -osv
  alter @vosp[pulse] = [ $&osp $&osv 0 20p 20p 1n 2n ]
  alter @vosn[pulse] = [ $&osp_n $&osv_n 0 20p 20p 1n 2n ]

  if step < 3
    op
    let probe = v(xclkbuf.s2p) - v(xclkbuf.s2n)
    if step = 0
      set probe0 = "$&probe"

      * Stage 3 is switched over at this point, so the mean of this figure also
      * carries the followers' VCE difference. Its spread is their mismatch.
      let follower_offset_mv = (v(clk3p) - v(clk_selp) - v(clk3n) + v(clk_seln))*1e3
      echo "follower_offset_mv = $&follower_offset_mv"
    end
    if step = 1
      set probe1 = "$&probe"
    end
    if step = 2
      set probe2 = "$&probe"
    end
  else
    * one clock period after 150 ps
    echo "clocknull: window at code $code, offset $target V"
    tran 0.1p 230p 0 1p
    let dd = v(clk_selp) - v(clk_seln)
    meas tran ta when dd=0 rise=1 td=150p
    meas tran tb when dd=0 rise=2 td=150p
    meas tran tf when dd=0 fall=1 td=150p
    if tf lt ta
      meas tran tf when dd=0 fall=2 td=150p
    end

    * Integrate over exactly one period. meas avg drops the pieces between ta or tb and the
    * nearest time point, which put up to 0.06 % of error into the null difference.
    meas tran area integ dd from=$&ta to=$&tb
    let duty = (tf - ta)/(tb - ta)*100
    let mean = area/(tb - ta)*1e3
    if step = 3
      set duty0 = "$&duty"
      set mean0 = "$&mean"
    end
    if step = 4
      set duty1 = "$&duty"
      set mean1 = "$&mean"
    end
    if step = 5
      set duty2 = "$&duty"
      set mean2 = "$&mean"
    end
  end
  destroy all

  * place the windows from the probes
  if step = 2
    echo "clocknull: stage-3 input offsets $probe0 $probe1 $probe2 V"
    let gain_offset = ($probe0 - $probe1)/0.03
    let gain_code = ($probe2 - $probe0)/16
    let null_dc_p = 32 - $probe0/gain_code
    let null_dc_m = 32 - $probe1/gain_code
    let code0 = max(0, min(63, floor(null_dc_p + 0.5)))
    let code1 = code0 - 2
    if code0 lt 2
      let code1 = code0 + 2
    end
    let code2 = max(0, min(63, floor(null_dc_m + 0.5)))
    let start0 = 0.015 - ($probe0 + gain_code*(code0 - 32))/gain_offset
    let start1 = 0.015 - ($probe0 + gain_code*(code1 - 32))/gain_offset
    let start2 = -0.015 - ($probe1 + gain_code*(code2 - 32))/gain_offset
    set code0 = "$&code0"
    set code1 = "$&code1"
    set code2 = "$&code2"
    set start0 = "$&start0"
    set start1 = "$&start1"
    set start2 = "$&start2"
  end
  let step = step + 1
end

* nulls from the two +15 mV windows, the -15 mV null with the same slopes
let slope_duty = ($duty1 - $duty0)/($code1 - $code0)
let slope_mean = ($mean1 - $mean0)/($code1 - $code0)
let null_code_osp15 = $code0 + (50 - $duty0)/slope_duty
let null_code_osm15 = $code2 + (50 - $duty2)/slope_duty
let null_code_detector_osp15 = $code0 - $mean0/slope_mean
let null_code_detector_osm15 = $code2 - $mean2/slope_mean
let null_diff_pct_osp15 = slope_duty*(null_code_detector_osp15 - null_code_osp15)
let null_diff_pct_osm15 = slope_duty*(null_code_detector_osm15 - null_code_osm15)
let trim_step_pct = -slope_duty
echo "null_code_osp15 = $&null_code_osp15"
echo "null_code_osm15 = $&null_code_osm15"
echo "null_code_detector_osp15 = $&null_code_detector_osp15"
echo "null_code_detector_osm15 = $&null_code_detector_osm15"
echo "null_diff_pct_osp15 = $&null_diff_pct_osp15"
echo "null_diff_pct_osm15 = $&null_diff_pct_osm15"
echo "trim_step_pct = $&trim_step_pct"
echo "clocknull: done"
.endc
.end
