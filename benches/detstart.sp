* detstart  detector gate voltages through both supply orders with no bias current
.param analog_first=1
.param t_vcc={analog_first ? 0 : 300n}
.param t_vdd={analog_first ? 300n : 0}

* Supplies ramp in 100 ns, one 300 ns after the other; iref stays open
Vvcc vcc 0 pwl(0 0 {t_vcc} 0 {t_vcc+100n} {vdd})
Vvdd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+100n} {vdd_cmos})

* Unbiased clock phases sit near vcc, the worst case for the filter and preamplifier
Rsp vcc clk_selp 10
Rsn vcc clk_seln 10

* Calibration clock whose high level follows the 1.2 V rail, behind 50 ohm
Vck ckunit 0 pulse(0 1 5n 50p 50p 0.75n 1.6n)
Bck ckout 0 v=v(vdd)*v(ckunit)
Rck ckout cal_clk 50

XDUT clk_selp clk_seln cal_clk cmp vcc vdd 0 bias detector

* Logic input as load
XLN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XLP cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.save v(vdd) v(vcc) v(cal_clk) v(xdut.k1) v(xdut.ck) v(xdut.mp) v(xdut.mn) v(xdut.o1) v(xdut.o2) v(xdut.q) v(xdut.qb) v(bias)
.options method=gear reltol=1e-4

.control
set num_threads=1
set worst = 0
foreach order 1 0
  alterparam analog_first = $order
  reset
  tran 0.2n 500n
  let peak = 0
  foreach node cal_clk xdut.k1 xdut.ck xdut.mp xdut.mn xdut.o1 xdut.o2 xdut.q xdut.qb
    let top = vecmax(v($node))
    echo "  $node $&top V"
    if top gt peak
      let peak = top
    end
  end
  let rail = vecmax(v(vdd))
  let pin = vecmax(v(bias))
  echo "order analog_first=$order: highest lv gate $&peak V, bias pin $&pin V"
  if peak gt $worst
    set worst = "$&peak"
  end
end
let margin = rail - $worst
echo "lv_gate_max_v = $worst"
echo "lv_gate_margin_v = $&margin"
.endc
.end
