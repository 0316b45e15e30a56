* detector  trip point of the duty-cycle detector
.param voff=0
.param tfall=0.15n
* Clock common mode of the whole circuit, set by the final followers at each corner
.param cmdrop={vdd < 3.2 ? 1.17 : (vdd > 3.4 ? 1.28 : 1.2)}
.param cm={vdd-cmdrop}
.param amp=0.2

* Supplies and the 100 uA bias input
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_cmos}
Iref vcc bias 100u

* Clock phases, a 20 GHz sine with a differential offset behind the final follower's impedance
* The second sine cancels the first with a 100 ps decay, so the amplitude rises smoothly from the
* operating point and leaves no start-up step in the filter.
Vcmp sp1 0 {cm+voff/2}
Vsinp sp2 sp1 sin(0 {amp} 20g 0 0 0)
Vrampp sp sp2 sin(0 {-amp} 20g 0 1e10 0)
Vcmn sn1 0 {cm-voff/2}
Vsinn sn2 sn1 sin(0 {-amp} 20g 0 0 0)
Vrampn sn sn2 sin(0 {amp} 20g 0 1e10 0)
Rsp sp clk_selp 10
Rsn sn clk_seln 10

* Calibration clock, high at start, falling at tfall and every 1.6 ns after it
Vck ckin 0 pulse({vdd_cmos} 0 {tfall} 50p 50p 0.75n 1.6n)
Rck ckin cal_clk 50

XDUT clk_selp clk_seln cal_clk cmp vcc vdd 0 bias detector

* Logic input as load
XLN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XLP cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.save v(cmp) v(vdd) v(xdut.mp) v(xdut.mn)
* Shunt every node with 100 Mohm, which helps the operating point of mismatch samples converge.
.options method=gear reltol=1e-4 rshunt=1e8

.control
set num_threads=1
set lo = -0.0075
set hi = 0.0075
set gmax = 0
set moved_lo = 0
set moved_hi = 0

* Bisect 7 times over +-7.5 mV (about +-1% of duty) to 0.12 mV, reading cmp 0.73 ns after the edge
foreach step 1 2 3 4 5 6 7
  let voff = ($lo + $hi)/2
  alterparam voff = $&voff
  reset
  tran 2p 0.92n 0 2.5p
  meas tran cmpval find v(cmp) at=0.9n
  meas tran vddval find v(vdd) at=0.9n
  let decision = cmpval gt vddval/2
  let peak = vecmax(v(xdut.mp))
  if vecmax(v(xdut.mn)) gt peak
    let peak = vecmax(v(xdut.mn))
  end
  if peak gt $gmax
    set gmax = "$&peak"
  end
  if decision
    set hi = "$&voff"
    set moved_hi = 1
  else
    set lo = "$&voff"
    set moved_lo = 1
  end
  echo "voff $&voff cmp $&cmpval"
end

* Print the trip point in mV of the clock's mean; the post script refers it to duty
* A trip point outside the bracket leaves one end where it was.
let trip_mv = 1e3*($lo + $hi)/2
echo "sa_gate_max_v = $gmax"
if $moved_lo + $moved_hi = 2
  echo "trip_mv = $&trip_mv"
else
  echo "trip point outside the bracket"
end
.endc
.end
