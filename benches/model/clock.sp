* model clock  selector clock over trim codes and clock offsets

* supplies and reference from the operating point, so that the bias lines start settled
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iiref vcc iref 100u

* quiet DAC inputs at vcm through 50 ohm
rin1p vcm in1p 50
rin1n vcm in1n 50
rin2p vcm in2p 50
rin2n vcm in2n 50

* clock source, 0.6 Vppd at the pins, offset stepped per window
* windows from 0.6 ns: 600 ps each at offset 0, +15 mV and -15 mV at code 32, then 900 ps each at
* offset 0 and codes 0 and 63, because the trim DAC settles with a tail of about 0.05% in 100 ps
vclk clkwave 0 sin(0 0.3 20g 0 0 0)
voffset offset 0 pwl(0 0 1200p 0 1220p 0.015 1800p 0.015 1820p -0.015 2400p -0.015 2420p 0)
bclkp srcclkp 0 v = v(vcmc) + v(clkwave) + v(offset)
bclkn srcclkn 0 v = v(vcmc) - v(clkwave) - v(offset)
rclkp srcclkp clkp 50
rclkn srcclkn clkn 50

* trim code 32, then 0 from 2.4 ns and 63 from 3.3 ns
vtrim5 trim5 0 pwl(0 {vdd_cmos} 2400p {vdd_cmos} 2420p 0 3300p 0 3320p {vdd_cmos})
vtrim4 trim4 0 pwl(0 0 3300p 0 3320p {vdd_cmos})
vtrim3 trim3 0 pwl(0 0 3300p 0 3320p {vdd_cmos})
vtrim2 trim2 0 pwl(0 0 3300p 0 3320p {vdd_cmos})
vtrim1 trim1 0 pwl(0 0 3300p 0 3320p {vdd_cmos})
vtrim0 trim0 0 pwl(0 0 3300p 0 3320p {vdd_cmos})

* output lines, calibration clock held low
rlinep outp vcc 50
rlinen outn vcc 50
vcal cal_clk 0 0

xdut vcc vdd 0 iref in1p in1n in2p in2n vcm vcmc clkp clkn outp outn
+ cal_clk trim5 trim4 trim3 trim2 trim1 trim0 cmp hoimux

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkp) v(clkn) v(xdut.clk_selp) v(xdut.clk_seln) v(xdut.trimp) v(xdut.trimn)
echo "model clock: transient over five windows"
tran 0.1p 4.2n 0.4n 0.5p
wrdata clock.txt v(clkp) v(clkn) v(xdut.clk_selp) v(xdut.clk_seln) v(xdut.trimp) v(xdut.trimn)
echo "model clock: done"
.endc
.end
