* calsmoke  calibration logic through d_cosim

* Calibration clock 625 MHz, rising edges at 0.4 ns + k * 1.6 ns
Vcal cal_clk 0 pulse(0 {vdd_cmos} 0.4n 50p 50p 0.75n 1.6n)

* Reset released at 8 ns
Vrst rst_n 0 pwl(0 0 8n 0 8.05n {vdd_cmos})

* Comparator pattern for a null at code 21.5, one decision after each falling edge
* Codes met: 32 16 24 20 22 20 21, so the final code is 22.
Vcmp cmp 0 pwl(0 0 12.6n 0 12.65n {vdd_cmos} 14.2n {vdd_cmos} 14.25n 0 15.8n 0 15.85n {vdd_cmos}
+ 17.4n {vdd_cmos} 17.45n 0 19.0n 0 19.05n {vdd_cmos})

* Bridges set explicitly, because the defaults (1 V and 2 V thresholds, 1 ns delays) stop the search
.model tologic adc_bridge(in_low={vdd_cmos/2} in_high={vdd_cmos/2} rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high={vdd_cmos} out_undef={vdd_cmos/2} t_rise=20p t_fall=20p)
.model calcore d_cosim(simulation="$ROOT/build/cosim/hoimux_cal_cosim.so" delay=5p)

Aadc [rst_n cal_clk cmp] [rst_d clk_d cmp_d] tologic
Acal [rst_d clk_d cmp_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calcore
Adac [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done trim5 trim4 trim3 trim2 trim1 trim0] toanalog

.control
set num_threads=1
tran 2p 26n
let half = vecmax(v(cal_clk))/2

* Latency from the first decision edge (11.6 ns), where trim5 falls and trim4 rises
meas tran latency_b5 trig v(cal_clk) val=$&half rise=1 td=11.5n targ v(trim5) val=$&half fall=1 td=11.5n
meas tran latency_b4 trig v(cal_clk) val=$&half rise=1 td=11.5n targ v(trim4) val=$&half rise=1 td=11.5n
let latency = 1e9*max(latency_b5, latency_b4)
echo "clock_to_trim_ns = $&latency"

* Read the code once done is high
meas tran done_at when v(done)=$&half rise=1
let done_ns = 1e9*(done_at - 8e-9)
echo "done_after_release_ns = $&done_ns"
let code = 0
foreach bit 5 4 3 2 1 0
  meas tran level find v(trim$bit) at=24.5n
  if level gt half
    let code = code + 2^$bit
  end
end
echo "final_code = $&code"
.endc
.end
