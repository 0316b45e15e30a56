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
* search. The cosimulated logic gives the two prepared codes, and XSPICE gates select between them
* with cmp, so that the delay from cmp to the pins and the delay from the falling edge of cal_clk to
* the pins are each those of the routed logic. The analog fast corner takes the typical Liberty
* corner's delays, because the part at 85 C is slower than the fast Liberty corner at -40 C. The
* rows routed_*_to_trim_* hold the flow to these values.
.param clock_to_trim={vdd_cmos < 1.17 ? 1.15n : 0.75n}
.param cmp_to_trim={vdd_cmos < 1.17 ? 0.45n : 0.30n}
.model tologic adc_bridge(in_low={vdd_cmos/2} in_high={vdd_cmos/2} rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high={vdd_cmos} out_undef={vdd_cmos/2} t_rise=20p t_fall=20p)
.model calcore d_cosim(simulation="$ROOT/build/cosim/hoimux_cal_cosim.so" delay={clock_to_trim - cmp_to_trim + 1p})
.model selinv d_inverter(rise_delay=1p fall_delay=1p)
.model seland d_and(rise_delay={cmp_to_trim - 2p} fall_delay={cmp_to_trim - 2p})
.model selor d_or(rise_delay=1p fall_delay=1p)
aadc [rst_n cal_clk cmp] [rst_d clk_d cmp_d] tologic

* routed input load of the logic on cmp, 100 fF, held to the flow's figure by the row routed_cmp_load
XCLOAD cmp 0 cap_cmim w=8.1u l=8.1u
acal [rst_d clk_d cmp_d] [done_d up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0] calcore

* select at the trim pins
ainv cmp_d cmpb_d selinv
aup5 [cmp_d up5] sup5 seland
aup4 [cmp_d up4] sup4 seland
aup3 [cmp_d up3] sup3 seland
aup2 [cmp_d up2] sup2 seland
aup1 [cmp_d up1] sup1 seland
aup0 [cmp_d up0] sup0 seland
adn5 [cmpb_d dn5] sdn5 seland
adn4 [cmpb_d dn4] sdn4 seland
adn3 [cmpb_d dn3] sdn3 seland
adn2 [cmpb_d dn2] sdn2 seland
adn1 [cmpb_d dn1] sdn1 seland
adn0 [cmpb_d dn0] sdn0 seland
aor5 [sup5 sdn5] trim5_d selor
aor4 [sup4 sdn4] trim4_d selor
aor3 [sup3 sdn3] trim3_d selor
aor2 [sup2 sdn2] trim2_d selor
aor1 [sup1 sdn1] trim1_d selor
aor0 [sup0 sdn0] trim0_d selor
adac [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done trim5 trim4 trim3 trim2 trim1 trim0] toanalog
