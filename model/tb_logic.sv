// hoimux calibration loop testbench

`timescale 1ps/1fs

module tb_logic;

    // Calibration clock period, as in hoimux_bench_clocks
    localparam real CAL_PERIOD_PS = 1600.0;

    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int DONE_EDGES = 10;
    localparam int HOLD_EDGES = 1;
    localparam int INSIDE_CASES = 8;
    localparam real FLIP_AT_PS = 700.0;
    localparam int PARAMETER_COUNT = 18;
    localparam real TIME_LIMIT_PS = 0.6e6;

    logic tick;
    logic cal_clk;
    logic clock_enable = 1'b1;
    logic rst_n = 1'bx;
    real clk_diff;
    real clk_cs1;
    real clk_cs2;
    logic [5:0] trim;
    logic done;
    logic cmp;

    hoimux_cal_loop loop (
        .tick(tick), .cal_clk(cal_clk), .rst_n(rst_n), .clk_diff(clk_diff), .clk_cs1(clk_cs1),
        .clk_cs2(clk_cs2), .trim(trim), .done(done), .cmp(cmp)
    );

    // Parameters of the loop, as read
    real weight_pct [0:5];
    real trim_tau_s;
    real filter_tau1_s;
    real filter_tau2_s;
    real preamp_tau_s;
    real base_offset_pct;
    real clock_to_trim_ps;
    real settle_ps;

    int failures = 0;
    int unknown_outputs = 0;
    bit armed = 1'b0;
    bit holding = 1'b0;
    bit watching_reset = 1'b0;
    int hold_changes;
    int reset_deviations;
    int edges_since_release;
    int done_edge;
    real trip_pct;

    // Step the continuous parts and run the calibration clock
    hoimux_bench_clocks clocks (.enable(clock_enable), .tick(tick), .cal_clk(cal_clk));

    initial begin
        #(TIME_LIMIT_PS);
        $fatal(1, "tb_logic: time limit of %0.1f us reached", TIME_LIMIT_PS / 1e6);
    end

    // Count unknown outputs at every clock edge and output change
    // Each output is tested on its own, because Icarus 13 reports $isunknown of a concatenation
    // as true here.
    always @(trim, done, cal_clk)
        if (armed && ($isunknown(trim) || $isunknown(done))) unknown_outputs++;

    // Count the edges of a search and note when done rises
    always @(posedge cal_clk) if (rst_n === 1'b1) edges_since_release++;

    always @(posedge done) if (done_edge < 0) done_edge = edges_since_release;

    // Watch the code once done and while in reset
    always @(trim, done) if (holding) hold_changes++;

    always @(trim, done, cal_clk)
        if (watching_reset && (trim !== RESET_CODE || done !== 1'b0)) reset_deviations++;

    // Read the loop parameters, one "name value" pair a line, each exactly once
    // The model sets its own copies through its set_parameter task, and the bench keeps those
    // that its expected codes need.
    task automatic read_parameters(input string path);
        int handle;
        int index;
        int model_index;
        logic [8*32-1:0] name;
        real value;
        logic [PARAMETER_COUNT-1:0] seen;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "tb_logic: can't read parameter file %0s", path);
        seen = 0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s %f\n", name, value) != 2) $fatal(1, "tb_logic: unreadable line in %0s", path);
            case (name)
                "chain_delay_s":       index = 0;
                "clock_amplitude_v":   index = 1;
                "clock_edge_gain":     index = 2;
                "skew_s":              index = 3;
                "trim_weight0_pct":    begin index = 4; weight_pct[0] = value; end
                "trim_weight1_pct":    begin index = 5; weight_pct[1] = value; end
                "trim_weight2_pct":    begin index = 6; weight_pct[2] = value; end
                "trim_weight3_pct":    begin index = 7; weight_pct[3] = value; end
                "trim_weight4_pct":    begin index = 8; weight_pct[4] = value; end
                "trim_weight5_pct":    begin index = 9; weight_pct[5] = value; end
                "trim_tau_s":          begin index = 10; trim_tau_s = value; end
                "filter_tau1_s":       begin index = 11; filter_tau1_s = value; end
                "filter_tau2_s":       begin index = 12; filter_tau2_s = value; end
                "preamp_tau_s":        begin index = 13; preamp_tau_s = value; end
                "detector_gain":       index = 14;
                "detector_offset_pct": begin index = 15; base_offset_pct = value; end
                "decision_delay_s":    index = 16;
                "clock_to_trim_s":     begin index = 17; clock_to_trim_ps = value * 1e12; end
                default: $fatal(1, "tb_logic: %0s in %0s is not a parameter of the calibration loop", name, path);
            endcase
            loop.set_parameter(name, value, model_index);
            if (model_index < 0) $fatal(1, "tb_logic: the model has no parameter %0s", name);
            if (seen[index]) $fatal(1, "tb_logic: parameter %0s given twice in %0s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(handle);
        if (seen != {PARAMETER_COUNT{1'b1}}) $fatal(1, "tb_logic: parameters missing in %0s (%b)", path, seen);
        if (trim_tau_s < 0.0 || filter_tau1_s < 0.0 || filter_tau2_s < 0.0
                || preamp_tau_s < 0.0 || clock_to_trim_ps < 0.0 || clock_to_trim_ps >= CAL_PERIOD_PS / 4.0)
            $fatal(1, "tb_logic: parameter out of range in %0s", path);
    endtask

    // Duty of one code against the reset code
    function automatic real trim_shift_pct(input int code);
        real value = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            value += (real'((code >> bit_index) & 1) - real'(RESET_CODE[bit_index])) * weight_pct[bit_index];
        return value;
    endfunction

    function automatic real duty_of(input real untrimmed_pct, input int code);
        return untrimmed_pct + trim_shift_pct(code);
    endfunction

    // Duty at which the comparator trips, the offset being referred to duty
    function automatic real trip_duty(input real offset_pct);
        return 50.0 + offset_pct;
    endfunction

    function automatic int nearest_code(input real untrimmed_pct, input real trip);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(duty_of(untrimmed_pct, code) - trip) < $abs(duty_of(untrimmed_pct, best) - trip)) best = code;
        return best;
    endfunction

    // Code position of the null, interpolated between the codes around it
    function automatic real null_position(input real untrimmed_pct, input real trip);
        real above;
        real below;
        if ((duty_of(untrimmed_pct, 0) - trip) * (duty_of(untrimmed_pct, 63) - trip) > 0.0)
            return $abs(duty_of(untrimmed_pct, 0) - trip) < $abs(duty_of(untrimmed_pct, 63) - trip) ? -1.0 : 64.0;
        for (int code = 0; code < 63; code++) begin
            above = duty_of(untrimmed_pct, code) - trip;
            below = duty_of(untrimmed_pct, code + 1) - trip;
            if (above == 0.0) return real'(code);
            if (above * below < 0.0) return code + above / (above - below);
        end
        return 63.0;
    endfunction

    // Untrimmed duty that puts the null at a code position
    function automatic real untrimmed_for(input real position, input real trip);
        int low;
        real fraction;
        low = $floor(position);
        if (low > 62) low = 62;
        fraction = position - low;
        return trip - (trim_shift_pct(low) + fraction * (trim_shift_pct(low + 1) - trim_shift_pct(low)));
    endfunction

    task automatic check(input string name, input bit ok, input string details);
        if (ok) begin
            $display("  pass  %0s", name);
        end else begin
            failures++;
            $display("  FAIL  %0s (%0s)", name, details);
        end
    endtask

    // Assert the reset, give the loop a new clock and detector offset, and release the reset once
    // the filter has settled
    // With the clock running, every caller is a quarter period past a rising edge, so the release
    // falls a quarter period after a falling edge.
    task automatic restart(input real untrimmed_pct, input real offset_pct);
        rst_n = 1'b0;
        loop.clock.duty_reset_pct = untrimmed_pct;
        loop.detector.offset_pct = offset_pct;
        loop.detector.flip_next = 1'b0;
        #(settle_ps);
        edges_since_release = 0;
        done_edge = -1;
        rst_n = 1'b1;
    endtask

    // Release the reset a quarter period after a falling edge
    task automatic release_reset;
        if (clock_enable) begin
            @(negedge cal_clk);
            #(CAL_PERIOD_PS / 4.0);
        end
        edges_since_release = 0;
        done_edge = -1;
        rst_n = 1'b1;
    endtask

    // Follow a search from the release, flipping one early decision near the null when asked
    task automatic follow_search(input string name, input real untrimmed_pct, input real trip, input bit flip);
        int expected;
        int final_code;
        real null_code;
        int flipped_edge = -1;
        int flipped_code;
        string flip_steps [2:5] = '{"16", "8", "4", "2"};

        expected = nearest_code(untrimmed_pct, trip);
        null_code = null_position(untrimmed_pct, trip);
        $display("%0s: untrimmed duty %0.3f%%, trip %0.3f%%, null at code %0.2f, nearest code %0d",
                 name, untrimmed_pct, trip, null_code, expected);

        // Count the edges up to the one that raises done
        // Each check waits 1 ps past the edge, so that the edge counter has moved.
        forever begin
            @(posedge cal_clk);
            #1.0;
            if (edges_since_release >= DONE_EDGES) break;
            if (flip && flipped_edge < 0 && edges_since_release >= 2 && edges_since_release <= 5) begin
                #(FLIP_AT_PS - 1.0);
                if ($abs(real'(trim) - null_code) <= 2.0) begin
                    loop.detector.flip_next = 1'b1;
                    flipped_edge = edges_since_release;
                    flipped_code = trim;
                end
            end
        end
        #(clock_to_trim_ps + 9.0);
        final_code = $isunknown(trim) ? -1 : trim;

        if (flip) begin
            check({name, " flipped"}, flipped_edge >= 0 && loop.detector.flip_next === 1'b0,
                  flipped_edge < 0 ? "no early decision within two codes of the null" : "flip not taken");
            if (flipped_edge >= 0)
                $display("%0s: decision for step %0s flipped at code %0d", name, flip_steps[flipped_edge], flipped_code);
        end
        check({name, " done"}, done === 1'b1 && done_edge >= 0 && done_edge <= DONE_EDGES,
              $sformatf("done %b after %0d edges, rose after %0d", done, DONE_EDGES, done_edge));
        check({name, " code"}, final_code >= 0 && final_code >= expected - 1 && final_code <= expected + 1,
              $sformatf("code %0d, nearest %0d, duty %0.3f%% against %0.3f%%", final_code, expected,
                        duty_of(untrimmed_pct, final_code), trip));

        // Hold the code and done
        hold_changes = 0;
        holding = 1'b1;
        repeat (HOLD_EDGES) @(posedge cal_clk);
        #(CAL_PERIOD_PS / 4.0);
        holding = 1'b0;
        check({name, " hold"}, hold_changes == 0 && trim === final_code[5:0] && done === 1'b1,
              $sformatf("%0d changes, code %0d, done %b", hold_changes, trim, done));
    endtask

    // Search at one untrimmed duty
    task automatic run_search(input string name, input real untrimmed_pct, input real offset_pct, input bit flip);
        restart(untrimmed_pct, offset_pct);
        follow_search(name, untrimmed_pct, trip_duty(offset_pct), flip);
    endtask

    // Search that ends clamped
    task automatic run_clamped(input string name, input real untrimmed_pct, input int clamp_code);
        restart(untrimmed_pct, base_offset_pct);
        follow_search(name, untrimmed_pct, trip_pct, 1'b0);
        check({name, " clamped"}, trim === clamp_code[5:0] && done === 1'b1,
              $sformatf("code %0d, done %b, clamp at %0d", trim, done, clamp_code));
    endtask

    // Search interrupted by a reset between two edges, then run again
    task automatic run_interrupted(input string name, input real untrimmed_pct, input int interrupt_edges);
        int interrupted_code;
        restart(untrimmed_pct, base_offset_pct);
        repeat (interrupt_edges) @(posedge cal_clk);
        #(CAL_PERIOD_PS / 4.0);
        interrupted_code = trim;
        rst_n = 1'b0;
        #(clock_to_trim_ps + 10.0);
        $display("%0s: reset after %0d edges at code %0d", name, interrupt_edges, interrupted_code);
        check({name, " reset code"}, trim === RESET_CODE && done === 1'b0,
              $sformatf("code %0d, done %b", trim, done));

        // Keep the code at reset while the reset is held
        reset_deviations = 0;
        watching_reset = 1'b1;
        #(settle_ps + CAL_PERIOD_PS);
        watching_reset = 1'b0;
        check({name, " held in reset"}, reset_deviations == 0,
              $sformatf("%0d deviations from code %0d", reset_deviations, RESET_CODE));

        release_reset();
        follow_search({name, " again"}, untrimmed_pct, trip_pct, 1'b0);
    endtask

    real offset_shifts_pct [0:3] = '{-0.3, -0.15, 0.15, 0.3};
    real offset_fractions [0:3] = '{0.27, 0.64, 0.41, 0.83};
    real flip_positions [0:3] = '{30.3, 14.2, 57.8, 34.2};
    real low_pct;
    real high_pct;
    real margin_pct;
    real untrimmed_pct;
    int low_clamp;
    string parameter_file;

    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) parameter_file = "tests/cases/logic_parameters.txt";
        read_parameters(parameter_file);

        // Hold the reset long enough for the filter to settle by the first decision
        settle_ps = CAL_PERIOD_PS * $ceil((8.0e12 * (trim_tau_s + filter_tau1_s + filter_tau2_s + preamp_tau_s)
                                           - 2.25 * CAL_PERIOD_PS) / CAL_PERIOD_PS);
        if (settle_ps < 0.0) settle_ps = 0.0;
        settle_ps += CAL_PERIOD_PS / 2.0;

        // Derive the untrimmed duties that codes 0 and 63 null
        trip_pct = trip_duty(base_offset_pct);
        low_pct = untrimmed_for(0.0, trip_pct);
        high_pct = untrimmed_for(63.0, trip_pct);
        low_clamp = 0;
        if (low_pct > high_pct) begin
            untrimmed_pct = low_pct;
            low_pct = high_pct;
            high_pct = untrimmed_pct;
            low_clamp = 63;
        end
        margin_pct = 10.0 * $abs(weight_pct[0]);
        $display("tb_logic: parameters from %0s", parameter_file);
        $display("tb_logic: trip %0.4f%%, codes 0 and 63 null untrimmed duties %0.3f%% and %0.3f%%",
                 trip_pct, untrimmed_for(0.0, trip_pct), untrimmed_for(63.0, trip_pct));

        // Start from power-up with the clock held low until after the release
        clock_enable = 1'b0;
        #100.0;
        fork
            #(clock_to_trim_ps + 1.0) armed = 1'b1;
        join_none
        untrimmed_pct = low_pct + 0.58 * (high_pct - low_pct);
        restart(untrimmed_pct, base_offset_pct);
        #(settle_ps + 2.0 * CAL_PERIOD_PS);
        check("late clock idle", trim === RESET_CODE && done === 1'b0, $sformatf("code %0d, done %b", trim, done));
        clock_enable = 1'b1;
        follow_search("late clock", untrimmed_pct, trip_pct, 1'b0);

        // Clock offsets inside the trim range
        for (int index = 0; index < INSIDE_CASES; index++) begin
            untrimmed_pct = low_pct + (index + 0.37) / INSIDE_CASES * (high_pct - low_pct);
            run_search($sformatf("inside %0.3f%%", untrimmed_pct), untrimmed_pct, base_offset_pct, 1'b0);
        end

        // Clock offsets beyond the trim range
        run_clamped($sformatf("beyond %0.3f%%", low_pct - margin_pct), low_pct - margin_pct, low_clamp);
        run_clamped($sformatf("beyond %0.3f%%", high_pct + margin_pct), high_pct + margin_pct, 63 - low_clamp);

        // Detector offsets
        foreach (offset_shifts_pct[index]) begin
            untrimmed_pct = low_pct + offset_fractions[index] * (high_pct - low_pct);
            run_search($sformatf("offset %+0.2f%%", offset_shifts_pct[index]), untrimmed_pct,
                       base_offset_pct + offset_shifts_pct[index], 1'b0);
        end

        // One early decision flipped near the null
        foreach (flip_positions[index])
            run_search($sformatf("flip near code %0.1f", flip_positions[index]),
                       untrimmed_for(flip_positions[index], trip_pct), base_offset_pct, 1'b1);

        // Reset in the middle of a search
        run_interrupted("reset mid-search", low_pct + 0.12 * (high_pct - low_pct), 5);

        check("known outputs", unknown_outputs == 0, $sformatf("%0d unknown output events", unknown_outputs));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
