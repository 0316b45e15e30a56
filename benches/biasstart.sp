* biasstart  bias start-up over the supply ramp, with and without iref
.param t_ramp=2n
.param t_iref=0
.param iref_on=1

* supplies ramp together; iref rises with them, later, or never
* The DC values serve the impedance run only.
Vcc vcc 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vdd vdd_cmos 0 dc {vdd_cmos} pwl(0 0 {t_ramp} {vdd_cmos})
Iref 0 iref dc 100u pwl(0 0 {t_iref} 0 {t_iref+2n} {100u*iref_on})

* bias
Xbias iref vcm vcmc vcasc ib_clk ib_dac ib_det vcc vdd_cmos 0 bias

* mirror inputs of the receiving blocks
XMLC ib_clk ib_clk 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XMLA ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XMLD ib_det ib_det 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* TAS pair on vcm, collectors held near their working level
Xtas1 in1p in1n vcm i1p i1n vcc 0 tas
Xtas2 in2p in2n vcm i2p i2n vcc 0 tas
Rs1p in1p vcm 50
Rs1n in1n vcm 50
Rs2p in2p vcm 50
Rs2n in2n vcm 50
Vcol tas_col 0 dc 1.5 pwl(0 0 {t_ramp} 1.5)
Rc1p i1p tas_col 20
Rc1n i1n tas_col 20
Rc2p i2p tas_col 20
Rc2n i2n tas_col 20

* impedance probes, idle in the transient runs
Izm 0 vcm dc 0 ac 0
Izc 0 vcmc dc 0 ac 0

* cascode bases on vcasc
XQB1 vcc vcasc cas_load 0 npn13G2 Nx=8
XQB2 vcc vcasc cas_load 0 npn13G2 Nx=8
XQB3 vcc vcasc cas_load 0 npn13G2 Nx=8
XQB4 vcc vcasc cas_load 0 npn13G2 Nx=8
Rcas cas_load tas_col 13.9

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vcc) v(vcm) v(vcmc) v(vcasc) v(ib_clk) v(ib_dac) v(ib_det) @q.xtas1.xqp.qnpn13g2[ic]

* iref with the supplies, as in the whole-circuit testbench
echo "biasstart: 2 ns supply ramp with iref"
tran 0.02n 20n
let itas = @q.xtas1.xqp.qnpn13g2[ic]
let itas_end = itas[length(time)-1]
let i_tas_ma = 1000*itas_end
let vcm_end = v(vcm)[length(time)-1]
let vcmc_end = v(vcmc)[length(time)-1]
let vcasc_drop_end = v(vcc)[length(time)-1] - v(vcasc)[length(time)-1]
let ib_pin_max = vecmax(v(ib_clk))
echo "start_i_tas_ma = $&i_tas_ma"
echo "start_vcm_v = $&vcm_end"
echo "start_vcmc_v = $&vcmc_end"
echo "start_vcasc_drop_v = $&vcasc_drop_end"
echo "start_ib_pin_max_v = $&ib_pin_max"
meas tran tas_settle when itas=0.99*itas_end rise=1
if tas_settle > 0
  let settle_ns = tas_settle*1e9
  echo "start_tas_settle_ns = $&settle_ns"
end
meas tran tas_settle3 when itas=0.97*itas_end rise=1
if tas_settle3 > 0
  let settle3_ns = tas_settle3*1e9
  echo "start_tas_settle3_ns = $&settle3_ns"
end

* iref after the supplies
echo "biasstart: iref 20 ns after the supplies"
alterparam t_iref=20n
reset
save v(vcc) v(vcm) v(vcmc) v(vcasc) v(ib_clk) v(ib_dac) v(ib_det) @q.xtas1.xqp.qnpn13g2[ic]
tran 0.02n 40n
let itas = @q.xtas1.xqp.qnpn13g2[ic]
let itas_end = itas[length(time)-1]
meas tran late_settle when itas=0.99*itas_end rise=1
if late_settle > 0
  let late_ns = late_settle*1e9 - 20
  echo "late_tas_settle_ns = $&late_ns"
end

* iref absent
echo "biasstart: iref absent"
alterparam t_iref=0
alterparam iref_on=0
reset
save v(vcc) v(vcm) v(vcmc) v(vcasc) v(ib_clk) v(ib_dac) v(ib_det) @q.xtas1.xqp.qnpn13g2[ic]
tran 0.02n 20n
let absent_vcm = vecmax(v(vcm))
let absent_vcmc = v(vcmc)[length(time)-1]
let absent_vcasc_drop = v(vcc)[length(time)-1] - v(vcasc)[length(time)-1]
let absent_ib_pin = vecmax(v(ib_clk))
let absent_i_tas_ua = 1e6*vecmax(@q.xtas1.xqp.qnpn13g2[ic])
echo "absent_vcm_max_v = $&absent_vcm"
echo "absent_vcmc_v = $&absent_vcmc"
echo "absent_vcasc_drop_v = $&absent_vcasc_drop"
echo "absent_ib_pin_max_v = $&absent_ib_pin"
echo "absent_i_tas_max_ua = $&absent_i_tas_ua"

* output impedance of the termination taps at 100 MHz
echo "biasstart: tap impedance"
alterparam iref_on=1
reset
alter Izm acmag=1
ac lin 1 100meg 100meg
let zvcm = abs(v(vcm))
echo "vcm_impedance_ohm = $&zvcm"
alter Izm acmag=0
alter Izc acmag=1
ac lin 1 100meg 100meg
let zvcmc = abs(v(vcmc))
echo "vcmc_impedance_ohm = $&zvcmc"
.endc
.end
