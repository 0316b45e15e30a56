* model tas  transfer and bandwidth of the two transadmittance stages

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iiref vcc iref 100u
xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd 0 bias
rclk ib_clk 0 8k
rdac ib_dac 0 8k
rdet ib_det 0 8k

* DAC sources behind 50 ohm per side, differential EMF vd about vcm
vd drive 0 dc 0 ac 1
bin1p s1p 0 v = v(vcm) + v(drive)/2
bin1n s1n 0 v = v(vcm) - v(drive)/2
bin2p s2p 0 v = v(vcm) + v(drive)/2
bin2n s2n 0 v = v(vcm) - v(drive)/2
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
set wr_singlescale
set wr_vecnames

* Sweep the differential EMF past the full-scale 0.7 V
echo "model tas: transfer"
dc vd -0.8 0.8 0.01
let itas1 = i(vc1p) - i(vc1n)
let itas2 = i(vc2p) - i(vc2n)
wrdata tas_dc.txt itas1 itas2
destroy all

* Sweep the transadmittance up to 40 GHz
echo "model tas: bandwidth"
ac dec 20 100meg 40g
let re1 = real(i(vc1p) - i(vc1n))
let im1 = imag(i(vc1p) - i(vc1n))
let re2 = real(i(vc2p) - i(vc2n))
let im2 = imag(i(vc2p) - i(vc2n))
wrdata tas_ac.txt re1 im1 re2 im2
echo "model tas: done"
.endc
.end
