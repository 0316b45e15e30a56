* quadoffset  switching offset of the four quad pairs

* core with its followers off and the selector clock driven at the quad bases
vvcc vcc 0 {vdd}
vclk clkp 0 1.0
vclkn clkn 0 1.0
vcm cm 0 2.1
vdiff diff 0 0
bselp clk_selp 0 v = v(cm) + v(diff)/2
bseln clk_seln 0 v = v(cm) - v(diff)/2
vcasc vcasc 0 {vdd - 0.19}
it1p i1p 0 0
it1n i1n 0 0
it2p i2p 0 0
it2n i2n 0 0
vop vcc outp 0
von vcc outn 0
vdp vcc dump_p 0
vdn vcc dump_n 0
xcore clkp clkn clk_selp clk_seln ef_sinkp ef_sinkn i1p i1n i2p i2n vcasc outp outn dump_p dump_n vcc 0 core

.control
set num_threads=1
echo "quadoffset: one pair at a time, 9 mA, differential clock swept"

* TAS1 positive side, Q1 to the output on clk_selp
alter it1p dc=9m
dc vdiff -0.03 0.03 0.2m
meas dc vos1p when i(vop)=i(vdp)
set offset1p = "$&vos1p"
alter it1p dc=0

* TAS1 negative side, Q3 to the output on clk_selp
alter it1n dc=9m
dc vdiff -0.03 0.03 0.2m
meas dc vos1n when i(von)=i(vdn)
set offset1n = "$&vos1n"
alter it1n dc=0

* TAS2 positive side, Q6 to the dummy on clk_selp
alter it2p dc=9m
dc vdiff -0.03 0.03 0.2m
meas dc vos2p when i(vop)=i(vdp)
set offset2p = "$&vos2p"
alter it2p dc=0

* TAS2 negative side, Q8 to the dummy on clk_selp
alter it2n dc=9m
dc vdiff -0.03 0.03 0.2m
meas dc vos2n when i(von)=i(vdn)
set offset2n = "$&vos2n"
alter it2n dc=0

* The differential clock at the quad peaks near 0.386 V at 20 GHz (typical, schematic).
let sum_mv = 1000*($offset1p + $offset1n + $offset2p + $offset2n)
let duty_pct = -0.1*sum_mv/(4*pi*0.386)
let pair_mv = 1000*$offset1p
echo "quad_pair_offset_mv = $&pair_mv"
echo "quad_offset_sum_mv = $&sum_mv"
echo "quad_duty_equivalent_pct = $&duty_pct"
.endc
.end
