* detstart  detector gates and junctions through the supply ramps
.param analog_first=1
.param biased=0
.param voff=0
.param ramp={biased ? 1n : 100n}
.param t_vcc={biased ? 0 : (analog_first ? 0 : 150n)}
.param t_vdd={biased ? 0 : (analog_first ? 150n : 0)}
.param ibias={biased ? 100u : 0}
.param amp={biased ? 0.2 : 0}

* Clock common mode of the whole circuit, set by the final followers at each corner
.param cmdrop={biased ? (vdd < 3.2 ? 1.17 : (vdd > 3.4 ? 1.28 : 1.2)) : 0}

* Supplies and bias current
* Unbiased runs ramp the supplies in 100 ns, one 150 ns after the other, with iref open.
* Biased runs ramp both supplies and the 100 uA together in 1 ns.
Vvcc vcc 0 pwl(0 0 {t_vcc} 0 {t_vcc+ramp} {vdd})
Vvdd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+ramp} {vdd_cmos})
Iref vcc bias pwl(0 0 1n {ibias})

* Clock phases follow vcc, which is the worst case for the gates when unbiased
Bcmp sp1 0 v=max(v(vcc) - cmdrop + voff/2, 0)
Vsinp sp2 sp1 sin(0 {amp} 20g 0 0 0)
Vrampp sp sp2 sin(0 {-amp} 20g 0 1e10 0)
Bcmn sn1 0 v=max(v(vcc) - cmdrop - voff/2, 0)
Vsinn sn2 sn1 sin(0 {-amp} 20g 0 0 0)
Vrampn sn sn2 sin(0 {amp} 20g 0 1e10 0)
Rsp sp clk_selp 10
Rsn sn clk_seln 10

* Calibration clock whose high level follows the 1.2 V rail, behind 50 ohm
Vck ckunit 0 pulse(0 1 5n 50p 50p 0.75n 1.6n)
Bck ckout 0 v=v(vdd)*v(ckunit)
Rck ckout cal_clk 50

XDUT clk_selp clk_seln cal_clk cmp vcc vdd 0 bias detector

* Logic input as load
XLN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XLP cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.save v(vdd) v(vcc) v(bias) v(cal_clk) v(cmp) v(xdut.ck) v(xdut.mp) v(xdut.mn)
.save v(xdut.o1) v(xdut.o2) v(xdut.r1) v(xdut.r2) v(xdut.qb)
.save v(xdut.f2p) v(xdut.f2n) v(xdut.tail) v(xdut.temit) v(xdut.cp) v(xdut.cn) v(xdut.vcb)
.save v(xdut.op) v(xdut.on) v(xdut.fc) v(xdut.ep) v(xdut.en)
* Without iref the preamplifier input pair sits saturated with no collector current, and at some clock
* edges the solver then stalls in it (slow_hot_low, fast_cold_high). A junction gmin of 1e-10 S keeps
* it converging and moves no figure by more than 0.2 mV.
.options method=gear reltol=1e-4 rshunt=1e8 gmin=1e-10

.control
set num_threads=1

* Sweep both supply orders with iref open
set worst = 0
set saworst = 0
foreach order 1 0
  alterparam analog_first = $order
  reset
  tran 0.2n 300n
  let peak = 0
  foreach node cal_clk xdut.ck xdut.mp xdut.mn xdut.o1 xdut.o2 xdut.r1 xdut.r2 xdut.qb cmp
    let top = vecmax(v($node))
    echo "  $node $&top V"
    if top gt peak
      let peak = top
    end
  end
  let sapeak = vecmax(v(xdut.mp))
  if vecmax(v(xdut.mn)) gt sapeak
    let sapeak = vecmax(v(xdut.mn))
  end
  let rail = vecmax(v(vdd))
  let pin = vecmax(v(bias))
  echo "order analog_first=$order: highest lv gate $&peak V, input gates $&sapeak V, bias pin $&pin V"
  if peak gt $worst
    set worst = "$&peak"
  end
  if sapeak gt $saworst
    set saworst = "$&sapeak"
  end
end
let margin = rail - $worst
let samargin = rail - $saworst
echo "lv_gate_max_v = $worst"
echo "lv_gate_margin_v = $&margin"
echo "sa_gate_max_v = $saworst"
echo "sa_gate_margin_v = $&samargin"

* Ramp everything in 1 ns with the bias on, then take junction extremes from 4 ns
* The offsets of +-60 mV steer the preamplifier fully, as the untrimmed clock and the
* first search steps do.
alterparam biased = 1
set vbcmax = 0
set vcehighz = 0
set vcelow = 0
set settle = 0
foreach offset 0 0.06 -0.06
  alterparam voff = $offset
  reset
  tran 1p 8n 0 2p
  let window = time ge 4n

  * forward bias of every base-collector junction
  let vbc = vecmax((v(xdut.f2p) - v(xdut.cp))*window)
  let more = vecmax((v(xdut.f2n) - v(xdut.cn))*window)
  if more gt vbc
    let vbc = more
  end
  let more = vecmax((v(xdut.vcb) - v(xdut.op))*window)
  if more gt vbc
    let vbc = more
  end
  let more = vecmax((v(xdut.vcb) - v(xdut.on))*window)
  if more gt vbc
    let vbc = more
  end
  let more = vecmax((v(xdut.op) - v(xdut.fc))*window)
  if more gt vbc
    let vbc = more
  end
  let more = vecmax((v(xdut.on) - v(xdut.fc))*window)
  if more gt vbc
    let vbc = more
  end
  let more = vecmax((v(bias) - v(xdut.tail))*window)
  if more gt vbc
    let vbc = more
  end

  * cascodes and tail mirror, high-impedance bases
  let highz = vecmax((v(xdut.op) - v(xdut.cp))*window)
  let more = vecmax((v(xdut.on) - v(xdut.cn))*window)
  if more gt highz
    let highz = more
  end
  let more = vecmax((v(xdut.tail) - v(xdut.temit))*window)
  if more gt highz
    let highz = more
  end

  * input pair and followers, low-impedance bases
  let lowz = vecmax((v(xdut.cp) - v(xdut.tail))*window)
  let more = vecmax((v(xdut.cn) - v(xdut.tail))*window)
  if more gt lowz
    let lowz = more
  end
  let more = vecmax((v(xdut.fc) - v(xdut.ep))*window)
  if more gt lowz
    let lowz = more
  end
  let more = vecmax((v(xdut.fc) - v(xdut.en))*window)
  if more gt lowz
    let lowz = more
  end

  * last moment the load drop or vcb is more than 1% from its final value
  let drop = 2*v(vcc) - v(xdut.op) - v(xdut.on)
  let dropend = drop[length(drop) - 1]
  let base = v(xdut.vcb)
  let baseend = base[length(base) - 1]
  let off = (abs(drop - dropend) gt 0.01*dropend) + (abs(base - baseend) gt 0.01*baseend)
  let late = vecmax((off gt 0)*time)
  echo "offset $offset: vbc $&vbc V, high-impedance vce $&highz V, low-impedance vce $&lowz V, biases settled at $&late s"
  if vbc gt $vbcmax
    set vbcmax = "$&vbc"
  end
  if highz gt $vcehighz
    set vcehighz = "$&highz"
  end
  if lowz gt $vcelow
    set vcelow = "$&lowz"
  end
  if $offset = 0
    let late_ns = late*1e9
    set settle = "$&late_ns"
  end
end
echo "junction_vbc_forward_max_v = $vbcmax"
echo "junction_vce_highz_max_v = $vcehighz"
echo "junction_vce_lowz_max_v = $vcelow"
echo "bias_settle_ns = $settle"
.endc
.end
