* whole circuit with its bench sources
.include spice/hoimux.sp

* supplies, ramped from zero
vvcc vcc 0 pwl(0 0 1n {vdd})
vvdd vdd 0 pwl(0 0 1n {vdd_cmos})
iiref vcc iref pwl(0 0 1n 100u)

* DAC sources behind 50 ohm per side, common mode following vcm
bin1p src1p 0 v = v(vcm) + v(data1)
bin1n src1n 0 v = v(vcm) - v(data1)
bin2p src2p 0 v = v(vcm) + v(data2)
bin2n src2n 0 v = v(vcm) - v(data2)
rin1p src1p in1p 50
rin1n src1n in1n 50
rin2p src2p in2p 50
rin2n src2n in2n 50

* clock source, 0.6 Vppd at the pins with its offset, common mode following vcmc
vclk clkwave 0 sin(0 0.3 20g 0 0 0)
bclkp srcclkp 0 v = v(vcmc) + v(clkwave) + {clock_offset}
bclkn srcclkn 0 v = v(vcmc) - v(clkwave) - {clock_offset}
rclkp srcclkp clkp 50
rclkn srcclkn clkn 50

* output lines, 50 ohm per side to vcc
rlinep outp vcc 50
rlinen outn vcc 50

* calibration clock and reset
vcalclk calsrc 0 pulse(0 {vdd_cmos} {cal_phase} 50p 50p 750p 1.6n)
rcalclk calsrc cal_clk 50
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vdd_cmos})

xdut vcc vdd 0 iref in1p in1n in2p in2n vcm vcmc clkp clkn outp outn
+ cal_clk trim5 trim4 trim3 trim2 trim1 trim0 cmp hoimux

* calibration logic through d_cosim
* Every bridge is set, because the XSPICE defaults (1 V and 2 V thresholds, 1 ns delays) stall the
* search. The cosimulation delay puts the clock-to-trim latency at that of the routed logic at the
* Liberty corner of the same process direction (0.613, 0.397 and 0.271 ns at the slow, typical and
* fast corners with the 5% derate, flow testbench), rounded up to 0.615, 0.400 and 0.275 ns, so the
* filter gets only the settling time that the routed logic leaves. The bridges add about 13 ps.
* The rows routed_clock_to_trim_* hold the flow to these values.
.param logic_delay={vdd_cmos < 1.17 ? 602e-12 : (vdd_cmos > 1.23 ? 262e-12 : 387e-12)}
.model tologic adc_bridge(in_low={vdd_cmos/2} in_high={vdd_cmos/2} rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high={vdd_cmos} out_undef={vdd_cmos/2} t_rise=20p t_fall=20p)
.model calcore d_cosim(simulation="$ROOT/build/cosim/hoimux_cal_cosim.so" delay={logic_delay})
aadc [rst_n cal_clk cmp] [rst_d clk_d cmp_d] tologic
acal [rst_d clk_d cmp_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calcore
adac [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done trim5 trim4 trim3 trim2 trim1 trim0] toanalog
