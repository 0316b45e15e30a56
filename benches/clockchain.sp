* clockchain  clock buffer, trim DAC and selector clock load

* ramp the supplies over 1 ns as in the whole-circuit bench
vvcc vcc 0 pwl(0 0 1n {vdd})
vvdd vdd 0 pwl(0 0 1n {vdd_cmos})
iiref vcc iref 100u

* bias, TAS and core as in the top level
xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd 0 bias
xtas1 in1p in1n vcm tas1p tas1n vcc 0 tas
xtas2 in2p in2n vcm tas2p tas2n vcc 0 tas
xcore clk3p clk3n clk_selp clk_seln ef_sinkp ef_sinkn tas1p tas1n tas2p tas2n vcasc outp outn dump_p dump_n
+ vccef 0 core
xclkbuf clkp clkn vcmc trimp trimn clk3p clk3n ef_sinkp ef_sinkn vcc 0 ib_clk clkbuf
xtrimdac trim5 trim4 trim3 trim2 trim1 trim0 trimp trimn vcc vdd 0 ib_dac trimdac

* sense the core supply, which carries only the final followers' collector current
vsense vcc vccef 0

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

* detector input, its two-pole filter with about 280 fF for the preamplifier bases
* The 150 ohm first section loads the final followers at 20 GHz and shrinks the clock
* that the trim offset is weighed against, so it is copied from the detector.
xdetp1 clk_selp detp1 0 rppd w=4u l=2.05u
xcdetp1 detp1 0 cap_cmim w=16.3u l=16.3u
xdetp2 detp1 detp2 0 rppd w=4u l=2.9u
xcdetp2 detp2 0 cap_cmim w=13.7u l=13.7u
xdetn1 clk_seln detn1 0 rppd w=4u l=2.05u
xcdetn1 detn1 0 cap_cmim w=16.3u l=16.3u
xdetn2 detn1 detn2 0 rppd w=4u l=2.9u
xcdetn2 detn2 0 cap_cmim w=13.7u l=13.7u

* clock source, 0.6 Vppd at the pins
vsinp sinp vcmc sin(0 0.3 20g)
vsinn sinn vcmc sin(0 -0.3 20g)
rclkp srcp clkp 50
rclkn srcn clkn 50

* trim codes and clock offsets, code 32 until 4.2 ns, then one 600 ps window each
* Each offset source carries the full pin offset, because the 50 ohm source and the
* termination halve the difference between them.
* windows: offset 0 at codes 32 0 16 48 63, +15 mV at 40 48 56, -15 mV at 8 16 24
vtrim5 trim5 0 pwl(0 0 1000p {vdd_cmos} 4200p {vdd_cmos} 4220p 0 4800p 0 4820p 0 5400p 0 5420p {vdd_cmos}
+ 6000p {vdd_cmos} 6020p {vdd_cmos} 6600p {vdd_cmos} 6620p {vdd_cmos} 7200p {vdd_cmos}
+ 7220p {vdd_cmos} 7800p {vdd_cmos} 7820p {vdd_cmos} 8400p {vdd_cmos} 8420p 0 9000p 0 9020p 0
+ 9600p 0 9620p 0)
vtrim4 trim4 0 pwl(0 0 4200p 0 4220p 0 4800p 0 4820p {vdd_cmos} 5400p {vdd_cmos} 5420p {vdd_cmos}
+ 6000p {vdd_cmos} 6020p {vdd_cmos} 6600p {vdd_cmos} 6620p 0 7200p 0 7220p {vdd_cmos}
+ 7800p {vdd_cmos} 7820p {vdd_cmos} 8400p {vdd_cmos} 8420p 0 9000p 0 9020p {vdd_cmos}
+ 9600p {vdd_cmos} 9620p {vdd_cmos})
vtrim3 trim3 0 pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p {vdd_cmos}
+ 6600p {vdd_cmos} 6620p {vdd_cmos} 7200p {vdd_cmos} 7220p 0 7800p 0 7820p {vdd_cmos}
+ 8400p {vdd_cmos} 8420p {vdd_cmos} 9000p {vdd_cmos} 9020p 0 9600p 0 9620p {vdd_cmos})
vtrim2 trim2 0 pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p {vdd_cmos}
+ 6600p {vdd_cmos} 6620p 0 7200p 0 7220p 0 7800p 0 7820p 0 8400p 0 8420p 0 9000p 0 9020p 0
+ 9600p 0 9620p 0)
vtrim1 trim1 0 pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p {vdd_cmos}
+ 6600p {vdd_cmos} 6620p 0 7200p 0 7220p 0 7800p 0 7820p 0 8400p 0 8420p 0 9000p 0 9020p 0
+ 9600p 0 9620p 0)
vtrim0 trim0 0 pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p {vdd_cmos}
+ 6600p {vdd_cmos} 6620p 0 7200p 0 7220p 0 7800p 0 7820p 0 8400p 0 8420p 0 9000p 0 9020p 0
+ 9600p 0 9620p 0)
vosp srcp sinp pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p 0 6600p 0 6620p 0.015
+ 7200p 0.015 7220p 0.015 7800p 0.015 7820p 0.015 8400p 0.015 8420p -0.015 9000p -0.015
+ 9020p -0.015 9600p -0.015 9620p -0.015)
vosn srcn sinn pwl(0 0 4200p 0 4220p 0 4800p 0 4820p 0 5400p 0 5420p 0 6000p 0 6020p 0 6600p 0 6620p -0.015
+ 7200p -0.015 7220p -0.015 7800p -0.015 7820p -0.015 8400p -0.015 8420p 0.015 9000p 0.015
+ 9020p 0.015 9600p 0.015 9620p 0.015)

* thermal voltage of the run, for the follower current estimate
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vcmc) v(clkp) v(clkn) v(clk_selp) v(clk_seln) v(clk3p) v(clk3n) v(trimp) v(trimn) v(vcc)
+ v(xclkbuf.s1p) v(xclkbuf.s1n) v(xclkbuf.d1p) v(xclkbuf.d1n) v(xclkbuf.t1) v(xclkbuf.e1p) v(xclkbuf.e1n)
+ v(xclkbuf.s2p) v(xclkbuf.s2n) v(xclkbuf.d2p) v(xclkbuf.d2n) v(xclkbuf.t2) v(xclkbuf.t3)
+ v(xclkbuf.cmf) v(xclkbuf.cmx) v(xclkbuf.repn)
+ v(ib_clk) v(ib_dac) v(xtrimdac.nref) v(xtrimdac.railp) v(xtrimdac.railn)
+ @q.xclkbuf.xq1pa.qnpn13g2[ic] @q.xclkbuf.xq1pb.qnpn13g2[ic] @q.xclkbuf.xq1pc.qnpn13g2[ic] @q.xclkbuf.xq1pd.qnpn13g2[ic]
+ @q.xclkbuf.xq1na.qnpn13g2[ic] @q.xclkbuf.xq1nb.qnpn13g2[ic] @q.xclkbuf.xq1nc.qnpn13g2[ic] @q.xclkbuf.xq1nd.qnpn13g2[ic]
+ @q.xclkbuf.xq2pa.qnpn13g2[ic] @q.xclkbuf.xq2pb.qnpn13g2[ic] @q.xclkbuf.xq2pc.qnpn13g2[ic] @q.xclkbuf.xq2pd.qnpn13g2[ic] @q.xclkbuf.xq2pe.qnpn13g2[ic] @q.xclkbuf.xq2pf.qnpn13g2[ic] @q.xclkbuf.xq2pg.qnpn13g2[ic] @q.xclkbuf.xq2ph.qnpn13g2[ic]
+ @q.xclkbuf.xq2na.qnpn13g2[ic] @q.xclkbuf.xq2nb.qnpn13g2[ic] @q.xclkbuf.xq2nc.qnpn13g2[ic] @q.xclkbuf.xq2nd.qnpn13g2[ic] @q.xclkbuf.xq2ne.qnpn13g2[ic] @q.xclkbuf.xq2nf.qnpn13g2[ic] @q.xclkbuf.xq2ng.qnpn13g2[ic] @q.xclkbuf.xq2nh.qnpn13g2[ic]
+ @q.xclkbuf.xq3pa.qnpn13g2[ic] @q.xclkbuf.xq3pb.qnpn13g2[ic] @q.xclkbuf.xq3pc.qnpn13g2[ic] @q.xclkbuf.xq3pd.qnpn13g2[ic] @q.xclkbuf.xq3pe.qnpn13g2[ic] @q.xclkbuf.xq3pf.qnpn13g2[ic] @q.xclkbuf.xq3pg.qnpn13g2[ic] @q.xclkbuf.xq3ph.qnpn13g2[ic] @q.xclkbuf.xq3pi.qnpn13g2[ic] @q.xclkbuf.xq3pj.qnpn13g2[ic]
+ @q.xclkbuf.xq3na.qnpn13g2[ic] @q.xclkbuf.xq3nb.qnpn13g2[ic] @q.xclkbuf.xq3nc.qnpn13g2[ic] @q.xclkbuf.xq3nd.qnpn13g2[ic] @q.xclkbuf.xq3ne.qnpn13g2[ic] @q.xclkbuf.xq3nf.qnpn13g2[ic] @q.xclkbuf.xq3ng.qnpn13g2[ic] @q.xclkbuf.xq3nh.qnpn13g2[ic] @q.xclkbuf.xq3ni.qnpn13g2[ic] @q.xclkbuf.xq3nj.qnpn13g2[ic]
+ v(ef_sinkp) v(ef_sinkn) v(thermal)
echo "clockchain: transient, supply ramp and 11 windows of 600 ps"
tran 0.1p 10.2n 0 0.5p
echo "clockchain: transient done"

let tvec = time

* delay through the chain in the first window
let din = v(clkp) - v(clkn)
let d1 = v(xclkbuf.s1p) - v(xclkbuf.s1n)
let d2 = v(xclkbuf.s2p) - v(xclkbuf.s2n)
let d3 = v(clk3p) - v(clk3n)
let d4 = v(clk_selp) - v(clk_seln)
meas tran tin when din=0 rise=1 td=3.7n
meas tran t1 when d1=0 rise=1 td=$&tin
meas tran t2 when d2=0 rise=1 td=$&t1
meas tran t3 when d3=0 rise=1 td=$&t2
meas tran t4 when d4=0 rise=1 td=$&t3
if t4 > tin
  let delay_ps = (t4 - tin)*1e12
  echo "delay_ps = $&delay_ps"
  let delay_stage1_ps = (t1 - tin)*1e12
  echo "delay_stage1_ps = $&delay_stage1_ps"
  let delay_stage2_ps = (t2 - t1)*1e12
  echo "delay_stage2_ps = $&delay_stage2_ps"
  let delay_stage3_ps = (t3 - t2)*1e12
  echo "delay_stage3_ps = $&delay_stage3_ps"
  let delay_follower_ps = (t4 - t3)*1e12
  echo "delay_follower_ps = $&delay_follower_ps"
end

* junction extremes over the records
* A switching device counts as conducting while it carries at least a tenth of its
* tail current. The degenerated stage-1 devices never fall below that, so stage 1
* has no off state and prints an off VCE of zero.
let live = tvec gt 4n
let ic1p = @q.xclkbuf.xq1pa.qnpn13g2[ic] + @q.xclkbuf.xq1pb.qnpn13g2[ic] + @q.xclkbuf.xq1pc.qnpn13g2[ic] + @q.xclkbuf.xq1pd.qnpn13g2[ic]
let ic1n = @q.xclkbuf.xq1na.qnpn13g2[ic] + @q.xclkbuf.xq1nb.qnpn13g2[ic] + @q.xclkbuf.xq1nc.qnpn13g2[ic] + @q.xclkbuf.xq1nd.qnpn13g2[ic]
let ic2p = @q.xclkbuf.xq2pa.qnpn13g2[ic] + @q.xclkbuf.xq2pb.qnpn13g2[ic] + @q.xclkbuf.xq2pc.qnpn13g2[ic] + @q.xclkbuf.xq2pd.qnpn13g2[ic] + @q.xclkbuf.xq2pe.qnpn13g2[ic] + @q.xclkbuf.xq2pf.qnpn13g2[ic] + @q.xclkbuf.xq2pg.qnpn13g2[ic] + @q.xclkbuf.xq2ph.qnpn13g2[ic]
let ic2n = @q.xclkbuf.xq2na.qnpn13g2[ic] + @q.xclkbuf.xq2nb.qnpn13g2[ic] + @q.xclkbuf.xq2nc.qnpn13g2[ic] + @q.xclkbuf.xq2nd.qnpn13g2[ic] + @q.xclkbuf.xq2ne.qnpn13g2[ic] + @q.xclkbuf.xq2nf.qnpn13g2[ic] + @q.xclkbuf.xq2ng.qnpn13g2[ic] + @q.xclkbuf.xq2nh.qnpn13g2[ic]
let on1p = live * (ic1p gt 0.4e-3)
let on1n = live * (ic1n gt 0.4e-3)
let on2p = live * (ic2p gt 1e-3)
let on2n = live * (ic2n gt 1e-3)
let ic3p = @q.xclkbuf.xq3pa.qnpn13g2[ic] + @q.xclkbuf.xq3pb.qnpn13g2[ic] + @q.xclkbuf.xq3pc.qnpn13g2[ic] + @q.xclkbuf.xq3pd.qnpn13g2[ic] + @q.xclkbuf.xq3pe.qnpn13g2[ic]
let ic3p = ic3p + @q.xclkbuf.xq3pf.qnpn13g2[ic] + @q.xclkbuf.xq3pg.qnpn13g2[ic] + @q.xclkbuf.xq3ph.qnpn13g2[ic] + @q.xclkbuf.xq3pi.qnpn13g2[ic] + @q.xclkbuf.xq3pj.qnpn13g2[ic]
let ic3n = @q.xclkbuf.xq3na.qnpn13g2[ic] + @q.xclkbuf.xq3nb.qnpn13g2[ic] + @q.xclkbuf.xq3nc.qnpn13g2[ic] + @q.xclkbuf.xq3nd.qnpn13g2[ic] + @q.xclkbuf.xq3ne.qnpn13g2[ic]
let ic3n = ic3n + @q.xclkbuf.xq3nf.qnpn13g2[ic] + @q.xclkbuf.xq3ng.qnpn13g2[ic] + @q.xclkbuf.xq3nh.qnpn13g2[ic] + @q.xclkbuf.xq3ni.qnpn13g2[ic] + @q.xclkbuf.xq3nj.qnpn13g2[ic]
let on3p = live * (ic3p gt 1e-3)
let on3n = live * (ic3n gt 1e-3)
let vce1p = v(xclkbuf.s1n) - v(xclkbuf.d1p)
let vce1n = v(xclkbuf.s1p) - v(xclkbuf.d1n)
let vce2p = v(xclkbuf.s2n) - v(xclkbuf.d2p)
let vce2n = v(xclkbuf.s2p) - v(xclkbuf.d2n)
let vce3p = v(clk3n) - v(xclkbuf.t3)
let vce3n = v(clk3p) - v(xclkbuf.t3)
let vce_on_stage1 = max(vecmax(vce1p*on1p), vecmax(vce1n*on1n))
let vce_on_stage2 = max(vecmax(vce2p*on2p), vecmax(vce2n*on2n))
let vce_on_stage3 = max(vecmax(vce3p*on3p), vecmax(vce3n*on3n))
let vce_off_stage1 = max(vecmax(vce1p*live*(1-on1p)), vecmax(vce1n*live*(1-on1n)))
let vce_off_stage2 = max(vecmax(vce2p*live*(1-on2p)), vecmax(vce2n*live*(1-on2n)))
let vce_off_stage3 = max(vecmax(vce3p*live*(1-on3p)), vecmax(vce3n*live*(1-on3n)))
let vce_on_follower = vecmax(live*(v(vcc) - v(xclkbuf.e1p)))
let vce_on_follower = max(vce_on_follower, vecmax(live*(v(vcc) - v(xclkbuf.e1n))))
let vce_on_follower = max(vce_on_follower, vecmax(live*(v(vcc) - v(clk_selp))))
let vce_on_follower = max(vce_on_follower, vecmax(live*(v(vcc) - v(clk_seln))))
let vce_on_max = max(max(vce_on_stage1, vce_on_stage2), max(vce_on_stage3, vce_on_follower))
let vce_off_max = max(max(vce_off_stage1, vce_off_stage2), vce_off_stage3)
echo "vce_on_stage1 = $&vce_on_stage1"
echo "vce_on_stage2 = $&vce_on_stage2"
echo "vce_on_stage3 = $&vce_on_stage3"
echo "vce_on_follower = $&vce_on_follower"
echo "vce_off_stage1 = $&vce_off_stage1"
echo "vce_off_stage2 = $&vce_off_stage2"
echo "vce_off_stage3 = $&vce_off_stage3"
echo "vce_on_max = $&vce_on_max"
echo "vce_off_max = $&vce_off_max"
let tail1_min = vecmin(live*v(xclkbuf.t1) + (1-live)*5)
echo "tail1_min = $&tail1_min"
let vcmc_drop = 0
let vcmc_drop_wave = v(vcc) - v(vcmc)
meas tran vcmc_drop avg vcmc_drop_wave from=4.2n to=4.8n
if vcmc_drop > 0
  echo "vcmc_drop = $&vcmc_drop"
end
let vce_hiz_max = vecmax(live*(v(xclkbuf.cmf) - v(xclkbuf.cmx)))
echo "vce_hiz_max = $&vce_hiz_max"
let vbc_stage1 = max(vecmax(live*(v(clkp) - v(xclkbuf.s1n))), vecmax(live*(v(clkn) - v(xclkbuf.s1p))))
let vbc_stage2 = max(vecmax(live*(v(xclkbuf.e1p) - v(xclkbuf.s2n))), vecmax(live*(v(xclkbuf.e1n) - v(xclkbuf.s2p))))
let vbc_stage3 = max(vecmax(live*(v(xclkbuf.s2p) - v(clk3n))), vecmax(live*(v(xclkbuf.s2n) - v(clk3p))))
let vbc_cm_follower = vecmax(live*(v(xclkbuf.repn) - v(xclkbuf.cmf)))
echo "vbc_fwd_stage1 = $&vbc_stage1"
echo "vbc_fwd_stage2 = $&vbc_stage2"
echo "vbc_fwd_stage3 = $&vbc_stage3"
echo "vbc_fwd_cm_follower = $&vbc_cm_follower"
let vbc_fwd_max = max(max(vbc_stage1, vbc_stage2), max(vbc_stage3, vbc_cm_follower))
echo "vbc_fwd_max = $&vbc_fwd_max"
let lv_gate_max = vecmax(v(xtrimdac.nref))
echo "lv_gate_max = $&lv_gate_max"
let lv_drain_max = max(vecmax(v(xtrimdac.railp)), vecmax(v(xtrimdac.railn)))
echo "lv_drain_max = $&lv_drain_max"
let bias_pin_clkbuf = vecmax(v(ib_clk))
echo "bias_pin_clkbuf = $&bias_pin_clkbuf"
let bias_pin_trimdac = vecmax(v(ib_dac))
echo "bias_pin_trimdac = $&bias_pin_trimdac"
let stage3_level_high = vecmax(live*v(clk3p))
echo "stage3_level_high = $&stage3_level_high"
let quad_base_high = vecmax(live*v(clk_selp))
echo "quad_base_high = $&quad_base_high"
let quad_base_low = vecmin(live*v(clk_selp) + (1-live)*5)
echo "quad_base_low = $&quad_base_low"

* final follower current against its mean in the windows
* The drawn core's devices carry no probe names, so the current is estimated from the dip of each
* follower's VBE below its mean. Ohmic drops deepen the dip, so the estimate reads low.
let vt = v(thermal)[0]
let vbe_p = v(clk3p) - v(ef_sinkp)
let vbe_n = v(clk3n) - v(ef_sinkn)
meas tran vbe_p_mean avg vbe_p from=3.7n to=10.2n
meas tran vbe_n_mean avg vbe_n from=3.7n to=10.2n
meas tran vbe_p_min min vbe_p from=3.7n to=10.2n
meas tran vbe_n_min min vbe_n from=3.7n to=10.2n
let dip = vbe_p_mean - vbe_p_min
if vbe_n_mean - vbe_n_min > dip
  let dip = vbe_n_mean - vbe_n_min
end
let ef_current_ratio_min = exp(-dip/vt)
echo "ef_current_ratio_min = $&ef_current_ratio_min"

* duty and mean over the last 200 ps of each window
linearize v(clk_selp) v(clk_seln) v(clk3p) v(clk3n) v(trimp) v(trimn) v(ib_clk) v(ib_dac)
let dd = v(clk_selp) - v(clk_seln)
let dtrim = v(trimp) - v(trimn)
let duty = vector(11)
let level = vector(11)
let w = 0
while w < 11
  let i0 = (w*600 + 4000)*10
  let i1 = i0 + 1999
  let i2 = i0 + 1
  let i3 = i0 + 2000
  let a = dd[$&i0,$&i1]
  let b = dd[$&i2,$&i3]
  let frac = (a + abs(a) + b + abs(b)) / (2*(abs(a) + abs(b)) + 1e-30)
  let duty[w] = mean(frac)*100
  let level[w] = mean(a)*1e3
  let w = w + 1
end

* offset of the final followers, from the last 200 ps at code 32
let follower_drop = (v(clk3p) - v(clk3n)) - dd
let follower_offset_mv = mean(follower_drop[40000,41999])*1e3
echo "follower_offset_mv = $&follower_offset_mv"

* settling of the mirror lines after the supply ramp, from 50 ps averages, to 1 mV
* The trim DAC line is judged before the first code change, which kicks it.
let line_clk = vector(84)
let line_dac = vector(84)
let k = 0
while k < 84
  let j0 = 500*k
  let j1 = j0 + 499
  let line_clk[k] = mean(v(ib_clk)[$&j0,$&j1])
  let line_dac[k] = mean(v(ib_dac)[$&j0,$&j1])
  let k = k + 1
end
let final_clk = mean(v(ib_clk)[101500,101999])
let final_dac = line_dac[83]
let bias_settle_clkbuf_ns = 0
let bias_settle_trimdac_ns = 0
let k = 0
while k < 84
  if abs(line_clk[k] - final_clk) gt 1e-3
    let bias_settle_clkbuf_ns = (k + 1)*0.05
  end
  if abs(line_dac[k] - final_dac) gt 1e-3
    let bias_settle_trimdac_ns = (k + 1)*0.05
  end
  let k = k + 1
end
echo "bias_settle_clkbuf_ns = $&bias_settle_clkbuf_ns"
echo "bias_settle_trimdac_ns = $&bias_settle_trimdac_ns"

* trim DAC settling after each code change at offset 0, from 50 ps averages of the
* summing taps, to half a step of the last average in the window
let avg = vector(48)
let w = 0
while w < 4
  let k = 0
  while k < 12
    let j0 = (4200 + 600*w + 50*k)*10
    let j1 = j0 + 499
    let avg[12*w + k] = mean(dtrim[$&j0,$&j1])
    let k = k + 1
  end
  let w = w + 1
end
let trim_lsb_mv = (avg[11] - avg[47])/63*1e3
echo "trim_lsb_mv = $&trim_lsb_mv"
let tolerance = abs(trim_lsb_mv)*0.5e-3
let trim_settle_ps = 0
let w = 0
while w < 4
  let last = 12*w + 11
  let settled = 12
  let inside = 1
  let k = 11
  while k >= 0
    let j = 12*w + k
    if inside > 0
      if abs(avg[j] - avg[last]) lt tolerance
        let settled = k
      else
        let inside = 0
      end
    end
    let k = k - 1
  end
  let trim_settle_ps = max(trim_settle_ps, settled*50)
  let w = w + 1
end
echo "trim_settle_ps = $&trim_settle_ps"

* figures of each window
let duty_pct_os0_c32 = duty[0]
echo "duty_pct_os0_c32 = $&duty_pct_os0_c32"
let duty_pct_os0_c0 = duty[1]
echo "duty_pct_os0_c0 = $&duty_pct_os0_c0"
let duty_pct_os0_c63 = duty[4]
echo "duty_pct_os0_c63 = $&duty_pct_os0_c63"
let duty_pct_os0_c16 = duty[2]
echo "duty_pct_os0_c16 = $&duty_pct_os0_c16"
let duty_pct_os0_c48 = duty[3]
echo "duty_pct_os0_c48 = $&duty_pct_os0_c48"
let duty_pct_osp15_c40 = duty[5]
echo "duty_pct_osp15_c40 = $&duty_pct_osp15_c40"
let duty_pct_osp15_c48 = duty[6]
echo "duty_pct_osp15_c48 = $&duty_pct_osp15_c48"
let duty_pct_osp15_c56 = duty[7]
echo "duty_pct_osp15_c56 = $&duty_pct_osp15_c56"
let duty_pct_osm15_c8 = duty[8]
echo "duty_pct_osm15_c8 = $&duty_pct_osm15_c8"
let duty_pct_osm15_c16 = duty[9]
echo "duty_pct_osm15_c16 = $&duty_pct_osm15_c16"
let duty_pct_osm15_c24 = duty[10]
echo "duty_pct_osm15_c24 = $&duty_pct_osm15_c24"
let mean_mv_os0_c32 = level[0]
echo "mean_mv_os0_c32 = $&mean_mv_os0_c32"
let mean_mv_os0_c0 = level[1]
echo "mean_mv_os0_c0 = $&mean_mv_os0_c0"
let mean_mv_os0_c63 = level[4]
echo "mean_mv_os0_c63 = $&mean_mv_os0_c63"
let mean_mv_os0_c16 = level[2]
echo "mean_mv_os0_c16 = $&mean_mv_os0_c16"
let mean_mv_os0_c48 = level[3]
echo "mean_mv_os0_c48 = $&mean_mv_os0_c48"
let mean_mv_osp15_c40 = level[5]
echo "mean_mv_osp15_c40 = $&mean_mv_osp15_c40"
let mean_mv_osp15_c48 = level[6]
echo "mean_mv_osp15_c48 = $&mean_mv_osp15_c48"
let mean_mv_osp15_c56 = level[7]
echo "mean_mv_osp15_c56 = $&mean_mv_osp15_c56"
let mean_mv_osm15_c8 = level[8]
echo "mean_mv_osm15_c8 = $&mean_mv_osm15_c8"
let mean_mv_osm15_c16 = level[9]
echo "mean_mv_osm15_c16 = $&mean_mv_osm15_c16"
let mean_mv_osm15_c24 = level[10]
echo "mean_mv_osm15_c24 = $&mean_mv_osm15_c24"

* trim range and step at offset 0
let trim_range_up_pct = duty[1] - duty[0]
echo "trim_range_up_pct = $&trim_range_up_pct"
let trim_range_down_pct = duty[0] - duty[4]
echo "trim_range_down_pct = $&trim_range_down_pct"
let trim_step_pct = (duty[1] - duty[4])/63
echo "trim_step_pct = $&trim_step_pct"

* nulls from straight lines through three codes around each null
let null_diff_sum = 0
let duty_per_mv = 0
let k = 0
while k < 3
  if k = 0
    let y1 = duty[2]
    let y2 = duty[0]
    let y3 = duty[3]
    let m1 = level[2]
    let m2 = level[0]
    let m3 = level[3]
    let centre = 32
    let span = 32
  else
    let j = 2 + 3*k
    let y1 = duty[j]
    let y2 = duty[j+1]
    let y3 = duty[j+2]
    let m1 = level[j]
    let m2 = level[j+1]
    let m3 = level[j+2]
    let span = 16
  end
  if k = 1
    let centre = 48
  end
  if k = 2
    let centre = 16
  end
  let slope_duty = (y3 - y1)/span
  let slope_mean = (m3 - m1)/span
  let null_duty = centre + (50 - (y1 + y2 + y3)/3)/slope_duty
  let null_mean = centre - ((m1 + m2 + m3)/3)/slope_mean
  let null_diff = slope_duty*(null_mean - null_duty)
  let per_mv = slope_duty/slope_mean
  let duty_per_mv = max(duty_per_mv, per_mv)
  if k = 0
    echo "null_code_duty_os0 = $&null_duty"
    echo "null_code_mean_os0 = $&null_mean"
    echo "null_diff_pct_os0 = $&null_diff"
    echo "duty_per_mv_pct_os0 = $&per_mv"
  end
  if k = 1
    echo "null_code_duty_osp15 = $&null_duty"
    echo "null_code_mean_osp15 = $&null_mean"
    echo "null_diff_pct_osp15 = $&null_diff"
    echo "duty_per_mv_pct_osp15 = $&per_mv"
  end
  if k = 2
    echo "null_code_duty_osm15 = $&null_duty"
    echo "null_code_mean_osm15 = $&null_mean"
    echo "null_diff_pct_osm15 = $&null_diff"
    echo "duty_per_mv_pct_osm15 = $&per_mv"
  end
  let null_diff_sum = null_diff_sum + null_diff
  let k = k + 1
end

* duty per mV of the mean, the largest of the three windows
echo "duty_per_mv_pct = $&duty_per_mv"

* average over the three offsets, the figure for the mismatch runs
let null_diff_pct_average = null_diff_sum/3
echo "null_diff_pct_average = $&null_diff_pct_average"
echo "clockchain: done"
.endc
.end
