// hoimux real-number model

`timescale 1ps/1fs

// Time step of every continuous part, 0.25 ps unless the compile sets another
`ifndef HOIMUX_STEP_PS
`define HOIMUX_STEP_PS 0.25
`define HOIMUX_STEP_S  0.25e-12
`endif

// Selector clock
// The final clock is a 20 GHz sine squeezed by the chain. Its duty follows the untrimmed duty at
// the bench's clock offset plus the trim DAC's bit weights, and moves with the trim DAC's time
// constant. The CS1 pairs switch skew/2 later and the CS2 pairs skew/2 earlier than the detector's
// view of the clock.
module hoimux_clock (
    input  logic       tick,
    input  logic [5:0] trim,
    output real        clk_diff,
    output real        clk_cs1,
    output real        clk_cs2,
    output real        duty_pct
);
    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = 20e9;

    real chain_delay_s;
    real amplitude_v;
    real edge_gain;
    real skew_s;
    real duty_reset_pct;
    real duty_offset_m15_pct;
    real duty_offset_0_pct;
    real duty_offset_p15_pct;
    real trim_weight_pct [0:5];
    real trim_tau_s;

    real shift;
    real now;

    initial duty_pct = 50.0;

    // Duty of one trim code, from the reset code 100000
    function automatic real duty_of(input logic [5:0] code);
        real value;
        logic [5:0] reset_code;
        reset_code = 6'b100000;
        value = duty_reset_pct;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            value += (real'(code[bit_index]) - real'(reset_code[bit_index])) * trim_weight_pct[bit_index];
        return value;
    endfunction

    // Untrimmed duty at a clock offset, through the three measured offsets
    function automatic real duty_at_offset(input real offset_v);
        real slope;
        real curve;
        slope = (duty_offset_p15_pct - duty_offset_m15_pct) / 0.030;
        curve = (duty_offset_p15_pct + duty_offset_m15_pct - 2.0 * duty_offset_0_pct) / (2.0 * 0.015 * 0.015);
        return duty_offset_0_pct + slope * offset_v + curve * offset_v * offset_v;
    endfunction

    // Mean of the clock over one period at a duty
    function automatic real mean_at_duty(input real duty);
        real sum;
        real offset;
        offset = $sin(PI * (duty / 100.0 - 0.5));
        sum = 0.0;
        for (int k = 0; k < 256; k++)
            sum += amplitude_v * $tanh(edge_gain * ($sin(2.0 * PI * (k + 0.5) / 256.0) + offset));
        return sum / 256.0;
    endfunction

    // Clock at the quad for one time, with the present duty
    function automatic real clock_at(input real time_s);
        return amplitude_v * $tanh(edge_gain * ($sin(2.0 * PI * FREQUENCY * (time_s - chain_delay_s)) + shift));
    endfunction

    always @(posedge tick) begin
        now = $realtime * 1e-12;

        // Follow the code through the trim DAC
        duty_pct += (duty_of(trim) - duty_pct) * `HOIMUX_STEP_S / (trim_tau_s + `HOIMUX_STEP_S);

        // Crossings of sin + shift leave a duty of 1/2 + asin(shift)/pi
        shift = $sin(PI * (duty_pct / 100.0 - 0.5));
        clk_diff = clock_at(now);
        clk_cs1 = clock_at(now - skew_s / 2.0);
        clk_cs2 = clock_at(now + skew_s / 2.0);
    end
endmodule

// Duty-cycle detector
// Two-pole filter of the final clock and the preamplifier's gain and pole, then a comparator that
// decides on the falling edge of cal_clk and holds its decision. The comparator trips where the
// filtered clock equals trip_v, the clock's mean at the duty of the detector's offset. A
// preamplifier time constant of zero leaves its pole out.
//
// The latch regenerates from its input, so a small input takes longer:
//   t = decision_delay_s + decision_log_s * ln(half_step_v / |input|),   t >= decision_large_s
// where decision_delay_s is the time for half a trim step (half_step_v at the filter output).
module hoimux_detector (
    input  logic tick,
    input  real  clk_diff,
    input  real  trip_v,
    input  real  half_step_v,
    input  logic cal_clk,
    output logic cmp
);
    real filter_tau1_s;
    real filter_tau2_s;
    real preamp_tau_s;
    real gain;
    real offset_pct;
    real decision_delay_s;
    real decision_log_s;
    real decision_large_s;
    logic flip_next;

    real first = 0.0;
    real second = 0.0;
    real third = 0.0;
    real sensed;
    real decision_s;
    logic decision;
    int evaluation = 0;

    initial begin
        cmp = 1'b0;
        flip_next = 1'b0;
    end

    // Filter the clock
    always @(negedge tick) begin
        first += (clk_diff - first) * `HOIMUX_STEP_S / (filter_tau1_s + `HOIMUX_STEP_S);
        second += (first - second) * `HOIMUX_STEP_S / (filter_tau2_s + `HOIMUX_STEP_S);
        third += (second - third) * `HOIMUX_STEP_S / (preamp_tau_s + `HOIMUX_STEP_S);
    end

    // Time the latch takes to resolve an input
    function automatic real decision_time_s(input real input_v);
        real regenerate_s;
        regenerate_s = decision_delay_s + decision_log_s * $ln(half_step_v / $abs(input_v));
        return regenerate_s > decision_large_s ? regenerate_s : decision_large_s;
    endfunction

    // Resolve the latch unless its reset comes first
    // The latch resets while cal_clk is high, and its output latch keeps the previous decision,
    // so a decision that needs longer than the low phase never reaches cmp.
    task automatic resolve(input logic value, input real delay_s, input int number);
        #(delay_s * 1e12);
        if (number == evaluation && cal_clk === 1'b0) cmp = value;
    endtask

    // Decide on the falling edge
    always @(negedge cal_clk) begin
        evaluation++;
        sensed = gain * (third - trip_v);
        decision = sensed > 0.0;
        if (flip_next) begin
            decision = ~decision;
            flip_next = 1'b0;
        end

        // Leave cmp as it is for an input of exactly zero, which never resolves
        if (third != trip_v) begin
            decision_s = decision_time_s(third - trip_v);
            fork
                resolve(decision, decision_s, evaluation);
            join_none
        end
    end
endmodule

// Calibration loop around the search
// The logic registers both candidate codes on the falling edge of cal_clk, and cmp selects one at
// the pins. The candidates reach the select clock_to_trim_s - cmp_to_trim_s after the edge, and
// the select drives the pins cmp_to_trim_s later. Both are transport delays, so a short wrong
// code between the two arrivals reaches the trim DAC as it would from the routed block.
module hoimux_cal_loop (
    input  logic       tick,
    input  logic       cal_clk,
    input  logic       rst_n,
    output real        clk_diff,
    output real        clk_cs1,
    output real        clk_cs2,
    output logic [5:0] trim,
    output logic       done,
    output logic       cmp
);
    // Half a trim step as the decision deck applies it, whatever the corner's own step
    localparam real HALF_STEP_PCT = 0.05;

    real clock_to_trim_s;
    real cmp_to_trim_s;
    real trip_v = 0.0;
    real half_step_v = 0.0;

    logic [5:0] up_next;
    logic [5:0] down_next;
    logic       running;
    logic [5:0] up;
    logic [5:0] down;
    logic [5:0] up_at_select;
    logic [5:0] down_at_select;
    logic       done_logic;
    real        duty_pct;

    hoimux_cal_search search (
        .clk(cal_clk), .rst_n(rst_n), .cmp(cmp), .up_next(up_next), .down_next(down_next), .running(running),
        .done(done_logic)
    );

    hoimux_cal_codes codes (
        .clk(cal_clk), .running(running), .up_next(up_next), .down_next(down_next), .up(up), .down(down)
    );

    // Delay the candidates to the select, then the select to the pins
    always @(up) up_at_select <= #((clock_to_trim_s - cmp_to_trim_s) * 1e12) up;
    always @(down) down_at_select <= #((clock_to_trim_s - cmp_to_trim_s) * 1e12) down;
    always @(cmp, up_at_select, down_at_select) trim <= #(cmp_to_trim_s * 1e12) (cmp ? up_at_select : down_at_select);
    always @(done_logic) done <= #(clock_to_trim_s * 1e12) done_logic;

    hoimux_clock clock (
        .tick(tick), .trim(trim), .clk_diff(clk_diff), .clk_cs1(clk_cs1), .clk_cs2(clk_cs2), .duty_pct(duty_pct)
    );

    hoimux_detector detector (
        .tick(tick), .clk_diff(clk_diff), .trip_v(trip_v), .half_step_v(half_step_v), .cal_clk(cal_clk), .cmp(cmp)
    );

    // Refer the detector's offset and the half-step input to the filtered clock before each decision
    always @(posedge cal_clk) begin
        trip_v = clock.mean_at_duty(50.0 + detector.offset_pct);
        half_step_v = clock.mean_at_duty(50.0 + detector.offset_pct + HALF_STEP_PCT) - trip_v;
    end

    // Set one parameter of the loop by name; index is -1 for a name that is not the loop's
    localparam int PARAMETER_COUNT = 24;

    task automatic set_parameter(input logic [8*32-1:0] name, input real value, output int index);
        case (name)
            "chain_delay_s":       begin index = 0; clock.chain_delay_s = value; end
            "clock_amplitude_v":   begin index = 1; clock.amplitude_v = value; end
            "clock_edge_gain":     begin index = 2; clock.edge_gain = value; end
            "skew_s":              begin index = 3; clock.skew_s = value; end
            "duty_offset_m15_pct": begin index = 4; clock.duty_offset_m15_pct = value; end
            "duty_offset_0_pct":   begin index = 5; clock.duty_offset_0_pct = value; end
            "duty_offset_p15_pct": begin index = 6; clock.duty_offset_p15_pct = value; end
            "trim_weight0_pct":    begin index = 7; clock.trim_weight_pct[0] = value; end
            "trim_weight1_pct":    begin index = 8; clock.trim_weight_pct[1] = value; end
            "trim_weight2_pct":    begin index = 9; clock.trim_weight_pct[2] = value; end
            "trim_weight3_pct":    begin index = 10; clock.trim_weight_pct[3] = value; end
            "trim_weight4_pct":    begin index = 11; clock.trim_weight_pct[4] = value; end
            "trim_weight5_pct":    begin index = 12; clock.trim_weight_pct[5] = value; end
            "trim_tau_s":          begin index = 13; clock.trim_tau_s = value; end
            "filter_tau1_s":       begin index = 14; detector.filter_tau1_s = value; end
            "filter_tau2_s":       begin index = 15; detector.filter_tau2_s = value; end
            "preamp_tau_s":        begin index = 16; detector.preamp_tau_s = value; end
            "detector_gain":       begin index = 17; detector.gain = value; end
            "detector_offset_pct": begin index = 18; detector.offset_pct = value; end
            "decision_delay_s":    begin index = 19; detector.decision_delay_s = value; end
            "decision_log_s":      begin index = 20; detector.decision_log_s = value; end
            "decision_large_s":    begin index = 21; detector.decision_large_s = value; end
            "clock_to_trim_s":     begin index = 22; clock_to_trim_s = value; end
            "cmp_to_trim_s":       begin index = 23; cmp_to_trim_s = value; end
            default: index = -1;
        endcase
    endtask
endmodule

// Transadmittance stage
// Differential current for a differential source voltage, odd-order terms from the measured
// transfer, behind the stage's own pole.
module hoimux_tas (
    input  logic tick,
    input  real  source_v,
    output real  current_a
);
    real transconductance_s;
    real cubic_per_v2;
    real fifth_per_v4;
    real tau_s;

    real static_a;

    initial current_a = 0.0;

    always @(posedge tick) begin
        static_a = transconductance_s * (source_v + cubic_per_v2 * source_v ** 3 + fifth_per_v4 * source_v ** 5);
        current_a += (static_a - current_a) * `HOIMUX_STEP_S / (tau_s + `HOIMUX_STEP_S);
    end
endmodule

// Step and calibration clocks of the benches
// cal_clk rises at 0.4 ns plus half its 50 ps edge and every 1.6 ns after, as in the whole-circuit
// testbenches; while enable is low its pulses are left out.
module hoimux_bench_clocks (
    input  logic enable,
    output logic tick,
    output logic cal_clk
);
    localparam real CAL_PHASE_PS = 400.0;
    localparam real CAL_EDGE_PS = 50.0;
    localparam real CAL_PERIOD_PS = 1600.0;

    initial begin
        tick = 1'b0;
        cal_clk = 1'b0;
    end

    always #(`HOIMUX_STEP_PS / 2.0) tick = ~tick;

    initial begin
        #(CAL_PHASE_PS + CAL_EDGE_PS / 2.0);
        forever begin
            cal_clk = enable;
            #(CAL_PERIOD_PS / 2.0) cal_clk = 1'b0;
            #(CAL_PERIOD_PS / 2.0);
        end
    end
endmodule

// Whole multiplexer
module hoimux_model;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

    logic tick;
    logic cal_clk;
    logic rst_n = 1'b0;

    real data1_v;
    real data2_v;
    real clk_diff;
    real clk_cs1;
    real clk_cs2;
    logic [5:0] trim;
    logic done;
    logic cmp;

    real transimpedance_ohm;
    real output_tau_s;
    real switch_vt_v;
    real temperature_c;
    real clock_offset_v;
    real release_s;
    real stop_s;
    real record_start_s;

    real share_cs1;
    real share_cs2;
    real output_v = 0.0;
    real target_v;

    // Stimulus, a piecewise-linear list per DAC
    real data_time [0:1][0:8191];
    real data_value [0:1][0:8191];
    int  data_count [0:1];
    int  data_index [0:1];

    string parameter_file;
    string stimulus_file;
    string wave_file;
    int    wave;

    hoimux_bench_clocks clocks (.enable(1'b1), .tick(tick), .cal_clk(cal_clk));

    hoimux_tas tas1 (.tick(tick), .source_v(2.0 * data1_v), .current_a());
    hoimux_tas tas2 (.tick(tick), .source_v(2.0 * data2_v), .current_a());

    hoimux_cal_loop loop (
        .tick(tick), .cal_clk(cal_clk), .rst_n(rst_n), .clk_diff(clk_diff), .clk_cs1(clk_cs1),
        .clk_cs2(clk_cs2), .trim(trim), .done(done), .cmp(cmp)
    );

    // Read the block parameters, one "name value" pair a line, each exactly once
    localparam int PARAMETER_COUNT = 8;

    task automatic read_parameters(input string path);
        int handle;
        int index;
        logic [8*32-1:0] name;
        real value;
        bit seen [0:63];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: no parameter file %s", path);
        foreach (seen[k]) seen[k] = 1'b0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s %f\n", name, value) != 2) $fatal(1, "model: unreadable line in %s", path);
            loop.set_parameter(name, value, index);
            if (index < 0) begin
                case (name)
                    "tas1_transconductance_s": begin index = loop.PARAMETER_COUNT + 0; tas1.transconductance_s = value; end
                    "tas2_transconductance_s": begin index = loop.PARAMETER_COUNT + 1; tas2.transconductance_s = value; end
                    "tas_cubic_per_v2":        begin index = loop.PARAMETER_COUNT + 2; tas1.cubic_per_v2 = value; tas2.cubic_per_v2 = value; end
                    "tas_fifth_per_v4":        begin index = loop.PARAMETER_COUNT + 3; tas1.fifth_per_v4 = value; tas2.fifth_per_v4 = value; end
                    "tas_tau_s":               begin index = loop.PARAMETER_COUNT + 4; tas1.tau_s = value; tas2.tau_s = value; end
                    "transimpedance_ohm":      begin index = loop.PARAMETER_COUNT + 5; transimpedance_ohm = value; end
                    "output_tau_s":            begin index = loop.PARAMETER_COUNT + 6; output_tau_s = value; end
                    "temperature_c":           begin index = loop.PARAMETER_COUNT + 7; temperature_c = value; end
                    default: $fatal(1, "model: unknown parameter %0s in %s", name, path);
                endcase
            end
            if (seen[index]) $fatal(1, "model: parameter %0s given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int k = 0; k < loop.PARAMETER_COUNT + PARAMETER_COUNT; k++)
            if (!seen[k]) $fatal(1, "model: parameter %0d missing in %s", k, path);
    endtask

    // Read the DAC stimulus, lines "dac time_s value_v" in time order
    task automatic read_stimulus(input string path);
        int handle;
        int dac;
        real time_s;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: no stimulus file %s", path);
        data_count[0] = 0;
        data_count[1] = 0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%d %f %f\n", dac, time_s, value) != 3) $fatal(1, "model: unreadable line in %s", path);
            if (dac < 1 || dac > 2 || data_count[dac - 1] > 8191) $fatal(1, "model: bad stimulus line in %s", path);
            data_time[dac - 1][data_count[dac - 1]] = time_s;
            data_value[dac - 1][data_count[dac - 1]] = value;
            data_count[dac - 1]++;
        end
        $fclose(handle);
        if (data_count[0] < 2 || data_count[1] < 2) $fatal(1, "model: stimulus %s lacks a DAC", path);
    endtask

    // Value of one DAC's piecewise-linear source
    function automatic real dac_at(input int dac, input real time_s);
        while (data_index[dac] < data_count[dac] - 1 && data_time[dac][data_index[dac] + 1] <= time_s)
            data_index[dac]++;
        if (time_s <= data_time[dac][0]) return data_value[dac][0];
        if (data_index[dac] >= data_count[dac] - 1) return data_value[dac][data_count[dac] - 1];
        return data_value[dac][data_index[dac]] + (data_value[dac][data_index[dac] + 1] - data_value[dac][data_index[dac]])
            * (time_s - data_time[dac][data_index[dac]]) / (data_time[dac][data_index[dac] + 1] - data_time[dac][data_index[dac]]);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model: +params=FILE missing");
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "model: +stimulus=FILE missing");
        if (!$value$plusargs("wave=%s", wave_file)) $fatal(1, "model: +wave=FILE missing");
        if (!$value$plusargs("clock_offset=%f", clock_offset_v)) $fatal(1, "model: +clock_offset=VOLT missing");
        if (!$value$plusargs("release=%f", release_s)) release_s = 4.225e-9;
        if (!$value$plusargs("stop=%f", stop_s)) stop_s = 25.1e-9;
        if (!$value$plusargs("record_start=%f", record_start_s)) record_start_s = 3.5e-9;
        read_parameters(parameter_file);
        read_stimulus(stimulus_file);
        data_index[0] = 0;
        data_index[1] = 0;
        switch_vt_v = BOLTZMANN_OVER_Q * (temperature_c + 273.15);
        loop.clock.duty_reset_pct = loop.clock.duty_at_offset(clock_offset_v);
        $display("model: untrimmed duty %0.3f%% at %0.1f mV clock offset", loop.clock.duty_reset_pct, 1e3 * clock_offset_v);

        wave = $fopen(wave_file, "w");
        if (wave == 0) $fatal(1, "model: can't write %s", wave_file);
        $fdisplay(wave, "time v(out) v(clk) v(cal_clk) trim done");

        // Release the reset after the untrimmed record
        #(release_s * 1e12) rst_n = 1'b1;
        #((stop_s - release_s) * 1e12);
        $fclose(wave);
        $display("model: trim code %0d, done %b at %0.2f ns", trim, done, $realtime / 1e3);
        $finish;
    end

    // Feed the DACs
    always @(posedge tick) begin
        data1_v = dac_at(0, $realtime * 1e-12);
        data2_v = dac_at(1, $realtime * 1e-12);
    end

    // Steer the TAS currents and drive the output line
    // TAS1 reaches the output while the clock is high, TAS2 while it is low.
    always @(negedge tick) begin
        share_cs1 = 1.0 / (1.0 + $exp(-clk_cs1 / switch_vt_v));
        share_cs2 = 1.0 / (1.0 + $exp(clk_cs2 / switch_vt_v));
        target_v = transimpedance_ohm * (share_cs1 * tas1.current_a + share_cs2 * tas2.current_a);
        output_v += (target_v - output_v) * `HOIMUX_STEP_S / (output_tau_s + `HOIMUX_STEP_S);
        if ($realtime * 1e-12 >= record_start_s)
            $fdisplay(wave, "%0.6e %0.8e %0.6e %0d %0d %0d", $realtime * 1e-12, output_v, clk_diff, cal_clk, trim, done);
    end
endmodule
