* coretap  skew between the two selector clock phases at the quad bases

vvcc vcc 0 {vdd}

* core alone
xcore clk3p clk3n clk_selp clk_seln ef_sinkp ef_sinkn tas1p tas1n tas2p tas2n vcasc outp outn dump_p dump_n
+ vcc 0 core

* stage-3 clock: 20 GHz, 0.5 Vpp per phase from vcc - 0.35 V behind the 50 ohm loads
vclkp srcp 0 sin({vdd - 0.35} 0.25 20g)
vclkn srcn 0 sin({vdd - 0.35} -0.25 20g)
rclkp srcp clk3p 50
rclkn srcn clk3n 50

* follower sinks as in the clock buffer, the NMOS replaced by an rppd of about 15 mA
xrsp ef_sinkp sfp 0 rppd w=8u l=1.0u
xrsn ef_sinkn sfn 0 rppd w=8u l=1.0u
xrtp sfp 0 0 rppd w=4u l=1.2u
xrtn sfn 0 0 rppd w=4u l=1.2u

* TAS collectors as 9 mA current sources
itas1p tas1p 0 9m
itas1n tas1n 0 9m
itas2p tas2p 0 9m
itas2n tas2n 0 9m

* cascode bias divider as in the bias block
xrca vcc vcasc 0 rppd w=4u l=2.6u
xrcb vcasc 0 0 rppd w=2u l=23.5u
xcca vcasc vcc cap_cmim w=40u l=40u

* output lines with back termination, dummy loads
xrbackp vcc outp 0 rsil w=4u l=27.4u
xrbackn vcc outn 0 rsil w=4u l=27.4u
rlinep outp vcc 50
rlinen outn vcc 50
xrdumpp vcc dump_p 0 rsil w=4u l=13u
xrdumpn vcc dump_n 0 rsil w=4u l=13u

.tran 0.05p 1.1n 0.5n 0.1p
.save v(clk_selp) v(clk_seln)

.control
set num_threads=1
run

* mid level of each phase over the window
meas tran mid_p avg v(clk_selp) from=0.5n to=1.1n
meas tran mid_n avg v(clk_seln) from=0.5n to=1.1n

* Pair each crossing of clk_selp with the opposite crossing of clk_seln: a delay on one
* phase moves both pairs the same way, so their mean is the skew.
let skew_sum = 0
let count = 0
let index = 1
while index <= 10
  let mid = mid_p
  meas tran tp_rise when v(clk_selp)=mid rise=$&index from=0.55n
  meas tran tp_fall when v(clk_selp)=mid fall=$&index from=0.55n
  let mid = mid_n
  meas tran tn_fall when v(clk_seln)=mid fall=$&index from=0.55n
  meas tran tn_rise when v(clk_seln)=mid rise=$&index from=0.55n
  if tp_rise > 0 and tp_fall > 0 and tn_fall > 0 and tn_rise > 0
    let skew_sum = skew_sum + (tp_rise - tn_fall) + (tp_fall - tn_rise)
    let count = count + 2
  end
  let index = index + 1
end

* duty of clk_selp - clk_seln over ten periods
let diff = v(clk_selp) - v(clk_seln)
meas tran td_rise1 when diff=0 rise=1 from=0.55n
meas tran td_rise11 when diff=0 rise=11 from=0.55n
meas tran td_fall when diff=0 fall=10 from=td_rise1
meas tran td_rise10 when diff=0 rise=10 from=0.55n

if count = 20
  let skew_fs = skew_sum / count * 1e15
  let duty_pct = ((td_fall - td_rise10) / ((td_rise11 - td_rise1) / 10) - 0.5) * 100
  let common_mv = (mid_p - mid_n) * 1000
  echo "phase_skew_fs = $&skew_fs"
  echo "duty_error_pct = $&duty_pct"
  echo "mid_level_difference_mv = $&common_mv"
else
  echo "coretap: only $&count of 20 crossings found"
end
.endc

.end
