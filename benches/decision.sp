* decision  comparator decision time of the duty-cycle detector
.param voff=0
.param jump=0
.param tjump=0.35n
.param tfall=0.05n
* Clock common mode of the whole circuit, set by the final followers at each corner
.param cmdrop={vdd < 3.2 ? 1.17 : (vdd > 3.4 ? 1.28 : 1.2)}
.param cm={vdd-cmdrop}
.param amp=0.2

* Load on cmp
* cmp_load_ff is the cmp input load of the routed calibration logic. The inverter below takes about
* 3 fF of it (charge of a full swing at the typical corner) and a square cap_cmim the rest. Below
* about 5 fF the capacitor would be under its 1.14 um minimum side, so use a wider inverter instead.
.param cmp_load_ff=100
.param cmim_ff={cmp_load_ff - 3}
.param cmim_side={(sqrt(0.0256 + 6*cmim_ff) - 0.16)/3}

* Supplies and the 100 uA bias input
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_cmos}
Iref vcc bias 100u

* Clock phases, a 20 GHz sine with a differential offset behind the final follower's impedance
* The second sine cancels the first with a 100 ps decay, so the amplitude rises smoothly from the
* operating point. The offset starts at voff + jump and moves to voff at tjump.
Vcmp sp1 0 pwl(0 {cm+(voff+jump)/2} {tjump} {cm+(voff+jump)/2} {tjump+20p} {cm+voff/2})
Vsinp sp2 sp1 sin(0 {amp} 20g 0 0 0)
Vrampp sp sp2 sin(0 {-amp} 20g 0 1e10 0)
Vcmn sn1 0 pwl(0 {cm-(voff+jump)/2} {tjump} {cm-(voff+jump)/2} {tjump+20p} {cm-voff/2})
Vsinn sn2 sn1 sin(0 {-amp} 20g 0 0 0)
Vrampn sn sn2 sin(0 {amp} 20g 0 1e10 0)
Rsp sp clk_selp 10
Rsn sn clk_seln 10

* Calibration clock, high at start, falling at tfall and every 1.6 ns after it
Vck ckin 0 pulse({vdd_cmos} 0 {tfall} 50p 50p 0.75n 1.6n)
Rck ckin cal_clk 50

XDUT clk_selp clk_seln cal_clk cmp vcc vdd 0 bias detector

* Logic input and its routing as load
XLN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XLP cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCL cmp 0 cap_cmim w={cmim_side*1u} l={cmim_side*1u}

.save v(cmp) v(vdd) v(cal_clk) v(xdut.o1) v(xdut.o2)
.options method=gear reltol=1e-4 rshunt=1e8

.control
set num_threads=1

* Bisect the trip point after a decision of each sign, 6 times over +-0.25 mV, to 7.8 uV
* Each run decides at 0.05 ns with the input 6 mV on the other side and again at 1.65 ns, after the
* input has moved at 0.35 ns, as the measured runs below do. After such a decision the trip point
* lies up to about 0.15 mV away from that of a comparator started from its operating point, through
* the self-heating of the preamplifier and the previous cycle, so a trip point found without that
* history would put the small inputs on the wrong side. The latch is read 0.35 ns after the second
* edge as the sign of o1 - o2, which is set by then even where cmp has not yet moved.
set trip_found = 1
foreach sense 1 -1
  set history = "after a low decision"
  if $sense = -1
    set history = "after a high decision"
  end
  set lo = -0.00025
  set hi = 0.00025
  set moved_lo = 0
  set moved_hi = 0
  foreach step 1 2 3 4 5 6
    let voff = ($lo + $hi)/2
    let jump = -0.006*($sense)
    alterparam voff = $&voff
    alterparam jump = $&jump
    reset
    tran 2p 2.0n 0 2.5p
    let last = length(time) - 1
    let split = v(xdut.o1)[last] - v(xdut.o2)[last]
    if split gt 0
      set hi = "$&voff"
      set moved_hi = 1
    else
      set lo = "$&voff"
      set moved_lo = 1
    end
    echo "bisection $history, step $step: voff $&voff V, o1 - o2 $&split V"
  end

  * Report the trip point, or fail every figure where it lies outside the bracket
  let trip = ($lo + $hi)/2
  let trip_uv = 1e6*trip
  if $sense = 1
    set trip_rising = "$&trip"
    set trip_figure = trip_rising_uv
  else
    set trip_falling = "$&trip"
    set trip_figure = trip_falling_uv
  end
  if $moved_lo + $moved_hi = 2
    echo "$trip_figure = $&trip_uv"
  else
    echo "$trip_figure = failed (outside the bracket)"
    set trip_found = 0
  end
end

* Decide at the first edge on the other side, then move the input over the trip point 0.3 ns later
* The large input starts from the same distance on the other side, the small ones from 6 mV, as in the
* detector testbench.
foreach case 1 2 3
  if $case = 1
    set label = "large input"
    set figure = decision_large_ps
    set figure_mid = decision_large_mid_ps
    set figure_late = decision_large_late_mid_ps
    let over = 0.4*sin(pi*0.015)
    let prior = over
  end
  if $case = 2
    set label = "half a trim step"
    set figure = decision_half_step_ps
    set figure_mid = decision_half_step_mid_ps
    set figure_late = decision_half_step_late_mid_ps
    let over = 0.4*sin(pi*0.0005)
    let prior = 0.006
  end
  if $case = 3
    set label = "1/20 of a trim step"
    set figure = decision_near_null_ps
    set figure_mid = decision_near_null_mid_ps
    set figure_late = decision_near_null_late_mid_ps
    let over = 0.4*sin(pi*0.00005)
    let prior = 0.006
  end
  set over = "$&over"
  set prior = "$&prior"
  set worst_end = 0
  set least_mid = 1e6
  set worst_mid = 0
  set valid = $trip_found
  set decided = 0
  set lost = 0

  foreach sense 1 -1
    set trip = $trip_rising
    if $sense = -1
      set trip = $trip_falling
    end
    let voff = ($trip) + ($sense)*($over)
    let jump = 0 - ($sense)*(($prior) + ($over))
    alterparam voff = $&voff
    alterparam jump = $&jump
    reset
    tran 2p 2.6n 0 2.5p
    let rail = vecmax(v(vdd))
    let half = rail/2
    let level = 0.85*rail
    if $sense = -1
      let level = 0.15*rail
    end
    meas tran tedge when v(cal_clk)=$&half fall=2
    meas tran cmp_before find v(cmp) at=$&tedge

    * Preset both crossings, so that a failed measure leaves a value that the checks below reject
    let cmp_mid = 0
    let cmp_end = 0
    if $sense = 1
      meas tran cmp_mid when v(cmp)=$&half rise=1 td=$&tedge
      meas tran cmp_end when v(cmp)=$&level rise=1 td=$&tedge
      let ready = cmp_before lt half
      set direction = rising
    else
      meas tran cmp_mid when v(cmp)=$&half fall=1 td=$&tedge
      meas tran cmp_end when v(cmp)=$&level fall=1 td=$&tedge
      let ready = cmp_before gt half
      set direction = falling
    end
    let to_mid = 1e12*(cmp_mid - tedge)
    let to_end = 1e12*(cmp_end - tedge)

    * Keep the slower full swing, and the faster and the slower half swing, of the two directions
    if ready & (cmp_mid gt tedge) & (cmp_end gt tedge)
      echo "$label, cmp $direction: vdd/2 after $&to_mid ps, full level after $&to_end ps"
      if to_end gt $worst_end
        set worst_end = "$&to_end"
      end
      if to_mid lt $least_mid
        set least_mid = "$&to_mid"
      end
      if to_mid gt $worst_mid
        set worst_mid = "$&to_mid"
      end
      let decided = $decided + 1
      set decided = "$&decided"
    else
      echo "$label, cmp $direction: cmp did not leave the previous decision or did not cross"
      if ($case = 3) & ready
        let lost = $lost + 1
        set lost = "$&lost"
      else
        set valid = 0
      end
    end
  end

  * Count a near-null decision that cmp never took as lost: the comparator was reset first and cmp
  * kept the previous decision
  if $case = 3
    if $decided = 0
      set valid = 0
    end
    if $valid = 1
      echo "decision_near_null_lost = $lost"
    else
      echo "decision_near_null_lost = failed"
    end
  end

  if $valid = 1
    echo "$figure = $worst_end"
    echo "$figure_mid = $least_mid"
    echo "$figure_late = $worst_mid"
  else
    echo "$figure = failed"
    echo "$figure_mid = failed"
    echo "$figure_late = failed"
  end
end
.endc
.end
