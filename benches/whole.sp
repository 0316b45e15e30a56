whole circuit at 937.5 MHz with a +15 mV clock offset
.param clock_offset=0.015 dac_delay=30p cal_phase=0.4n release=4.2n
.include benches/stim/dac_937m.inc
.include benches/circuit.inc

* thermal voltage of the run, for the follower current estimate
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)
.option method=trap reltol=1e-3
.tran 0.5p 25.1n 0 4p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(xdut.clk3p) v(xdut.clk3n) v(xdut.ef_sinkp) v(xdut.ef_sinkn) v(thermal)
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd) v(cal_clk) v(cmp) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* print the final followers' lowest current against their mean after the ramp
* The drawn core's devices carry no probe names, so the current is estimated from the dip of each
* follower's VBE below its mean. Ohmic drops deepen the dip, so the estimate reads low.
let vt = v(thermal)[0]
let vbe_p = v(xdut.clk3p) - v(xdut.ef_sinkp)
let vbe_n = v(xdut.clk3n) - v(xdut.ef_sinkn)
meas tran vbe_p_mean avg vbe_p from=4n to=25.0n
meas tran vbe_n_mean avg vbe_n from=4n to=25.0n
meas tran vbe_p_min min vbe_p from=4n to=25.0n
meas tran vbe_n_min min vbe_n from=4n to=25.0n
let dip = vbe_p_mean - vbe_p_min
if vbe_n_mean - vbe_n_min > dip
  let dip = vbe_n_mean - vbe_n_min
end
let follower_ratio = exp(-dip/vt)
echo "final_follower_current_ratio_min = $&follower_ratio"
.endc

* junction printout, judged by the post script
.include benches/junctions.inc
.end
