* model output  signal path through the quad to the 50 ohm lines with the clock held

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iiref vcc iref 100u

* DAC sources behind 50 ohm per side, differential EMF vd1 and vd2 about vcm
vd1 drive1 0 dc 0 ac 1
vd2 drive2 0 dc 0 ac 0
bin1p s1p 0 v = v(vcm) + v(drive1)/2
bin1n s1n 0 v = v(vcm) - v(drive1)/2
bin2p s2p 0 v = v(vcm) + v(drive2)/2
bin2n s2n 0 v = v(vcm) - v(drive2)/2
rin1p s1p in1p 50
rin1n s1n in1n 50
rin2p s2p in2p 50
rin2n s2n in2n 50

* clock held high (TAS1 to the output), 0.6 V differential at the pins
vclk hold 0 dc 0.3
bclkp srcclkp 0 v = v(vcmc) + v(hold)
bclkn srcclkn 0 v = v(vcmc) - v(hold)
rclkp srcclkp clkp 50
rclkn srcclkn clkn 50

* output lines, calibration clock low, trim at the reset code
rlinep outp vcc 50
rlinen outn vcc 50
vcal cal_clk 0 0
vtrim5 trim5 0 {vdd_cmos}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vcc vdd 0 iref in1p in1n in2p in2n vcm vcmc clkp clkn outp outn
+ cal_clk trim5 trim4 trim3 trim2 trim1 trim0 cmp hoimux

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Take each stage's path through the quad, TAS1 with the clock high and TAS2 with it low
echo "model output: TAS1 path"
ac dec 20 100meg 40g
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata output_ac1.txt re im
destroy all
dc vd1 -0.8 0.8 0.02
let vout = v(outp) - v(outn)
wrdata output_dc1.txt vout
destroy all

echo "model output: TAS2 path"
alter vclk dc = -0.3
alter vd1 ac = 0
alter vd2 ac = 1
ac dec 20 100meg 40g
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata output_ac2.txt re im
destroy all
dc vd2 -0.8 0.8 0.02
let vout = v(outp) - v(outn)
wrdata output_dc2.txt vout
echo "model output: done"
.endc
.end
