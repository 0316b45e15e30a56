* tasgain  gain of the two transadmittance stages against each other

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iiref vcc iref 100u
xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd 0 bias
rclk ib_clk 0 8k
rdac ib_dac 0 8k
rdet ib_det 0 8k

* DAC sources behind 50 ohm per side, AC on both stages alike
vin1p s1p vcm dc 0 ac 0.5
vin1n s1n vcm dc 0 ac 0.5 180
vin2p s2p vcm dc 0 ac 0.5
vin2n s2n vcm dc 0 ac 0.5 180
rs1p s1p in1p 50
rs1n s1n in1n 50
rs2p s2p in2p 50
rs2n s2n in2n 50

* both stages, collectors held at the quad emitter level
xtas1 in1p in1n vcm c1p c1n vcc 0 tas
xtas2 in2p in2n vcm c2p c2n vcc 0 tas
vc1p vquad c1p 0
vc1n vquad c1n 0
vc2p vquad c2p 0
vc2n vquad c2n 0
vq vquad 0 {vdd - 2.0}

.control
set num_threads=1
* Take the image of a gain and phase mismatch at the tone of the image bench and at 1 GHz
echo "tasgain: small-signal gain at 1 GHz and 14.6875 GHz"
ac lin 1 1g 1g
let ratio = (i(vc1p) - i(vc1n) - i(vc2p) + i(vc2n))/(i(vc1p) - i(vc1n) + i(vc2p) - i(vc2n))
let low = 100*abs(ratio)
let transconductance = 500*abs(i(vc1p) - i(vc1n) + i(vc2p) - i(vc2n))
echo "tas_transconductance_ma_per_v = $&transconductance"
echo "tas_mismatch_1g_pct = $&low"
ac lin 1 14.6875g 14.6875g
let ratio = (i(vc1p) - i(vc1n) - i(vc2p) + i(vc2n))/(i(vc1p) - i(vc1n) + i(vc2p) - i(vc2n))
let high = 100*abs(ratio)
let real_high = 100*real(ratio)
let imag_high = 100*imag(ratio)
echo "tas_mismatch_14g_pct = $&high"
echo "tas_mismatch_14g_real_pct = $&real_high"
echo "tas_mismatch_14g_imag_pct = $&imag_high"
.endc
.end
