* model filter  detector filter and preamplifier from the selector clock to the comparator

* supplies and the 100 uA bias input
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
iref vcc bias 100u

* clock phases at the final followers' common level, AC differential behind 10 ohm
.param cmdrop={vdd < 3.2 ? 1.17 : (vdd > 3.4 ? 1.28 : 1.2)}
vcm cm 0 {vdd - cmdrop}
vp sp cm dc 0 ac 0.5
vn sn cm dc 0 ac 0.5 180
rsp sp clk_selp 10
rsn sn clk_seln 10

* comparator clock held high, so the comparator is reset
vck cal_clk 0 {vdd_cmos}

xdut clk_selp clk_seln cal_clk cmp vcc vdd 0 bias detector

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "model filter: AC to the comparator inputs"
ac dec 20 10meg 20g
let re = real(v(xdut.mp) - v(xdut.mn))
let im = imag(v(xdut.mp) - v(xdut.mn))
wrdata filter_ac.txt re im
echo "model filter: done"
.endc
.end
