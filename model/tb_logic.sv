// hoimux calibration loop testbench

`timescale 1ps/1fs

module tb_logic;

    // Calibration clock, as in hoimux_bench_clocks, and the release 0.2 ns before a falling edge,
    // as in the whole-circuit testbenches
    localparam real CAL_PERIOD_PS = 1600.0;
    localparam real RELEASE_BEFORE_FALL_PS = 200.0;

    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int DONE_EDGE = 11;
    localparam int HOLD_EDGES = 1;
    localparam int INSIDE_CASES = 8;
    localparam real NEAR_NULL_SKEW_PS = 3.0;
    localparam real NEAR_NULL_TOLERANCE_PS = 5.0;
    localparam real TIME_LIMIT_PS = 2.0e6;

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

    // Parameters of the loop that the expected codes and the timing need
    real weight_pct [0:5];
    real trim_tau_s;
    real filter_tau1_s;
    real filter_tau2_s;
    real preamp_tau_s;
    real detector_gain;
    real base_offset_pct;
    real decision_delay_s;
    real decision_log_s;
    real decision_large_s;
    real clock_to_trim_ps;
    real cmp_to_trim_ps;
    real settle_ps;

    int failures = 0;
    int cases = 0;
    string failed_cases [$];
    int unknown_outputs = 0;
    bit armed = 1'b0;
    bit holding = 1'b0;
    bit watching_reset = 1'b0;
    bit case_failed;
    int hold_changes;
    int reset_deviations;
    int edges_since_release;
    int done_edge;
    real trip_pct;

    // Wrong or near-null decision planned for the next search
    int flip_step;
    bit flip_raises;
    int near_step;
    real near_skew_ps;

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

    // Count the falling edges after the release and note the one that raised done
    always @(negedge cal_clk) if (rst_n === 1'b1) edges_since_release++;

    always @(posedge done) if (done_edge < 0) done_edge = edges_since_release;

    // Watch the code once done and while in reset
    always @(trim, done) if (holding) hold_changes++;

    always @(trim, done, cal_clk)
        if (watching_reset && (trim !== RESET_CODE || done !== 1'b0)) reset_deviations++;

    // Read the loop parameters, one "name value" pair a line, each exactly once
    // The model sets its own copies through its set_parameter task, and the bench keeps those
    // that its expected codes and timing need.
    task automatic read_parameters(input string path);
        int handle;
        int index;
        logic [8*32-1:0] name;
        real value;
        bit seen [0:63];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "tb_logic: can't read parameter file %0s", path);
        foreach (seen[k]) seen[k] = 1'b0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s %f\n", name, value) != 2) $fatal(1, "tb_logic: unreadable line in %0s", path);
            loop.set_parameter(name, value, index);
            if (index < 0) $fatal(1, "tb_logic: %0s in %0s is not a parameter of the calibration loop", name, path);
            if (seen[index]) $fatal(1, "tb_logic: parameter %0s given twice in %0s", name, path);
            seen[index] = 1'b1;
            case (name)
                "trim_weight0_pct":    weight_pct[0] = value;
                "trim_weight1_pct":    weight_pct[1] = value;
                "trim_weight2_pct":    weight_pct[2] = value;
                "trim_weight3_pct":    weight_pct[3] = value;
                "trim_weight4_pct":    weight_pct[4] = value;
                "trim_weight5_pct":    weight_pct[5] = value;
                "trim_tau_s":          trim_tau_s = value;
                "filter_tau1_s":       filter_tau1_s = value;
                "filter_tau2_s":       filter_tau2_s = value;
                "preamp_tau_s":        preamp_tau_s = value;
                "detector_gain":       detector_gain = value;
                "detector_offset_pct": base_offset_pct = value;
                "decision_delay_s":    decision_delay_s = value;
                "decision_log_s":      decision_log_s = value;
                "decision_large_s":    decision_large_s = value;
                "clock_to_trim_s":     clock_to_trim_ps = value * 1e12;
                "cmp_to_trim_s":       cmp_to_trim_ps = value * 1e12;
                default: ;
            endcase
        end
        $fclose(handle);
        for (int k = 0; k < loop.PARAMETER_COUNT; k++)
            if (!seen[k]) $fatal(1, "tb_logic: loop parameter %0d missing in %0s", k, path);
        if (trim_tau_s < 0.0 || filter_tau1_s < 0.0 || filter_tau2_s < 0.0 || preamp_tau_s < 0.0
                || decision_large_s <= 0.0 || decision_log_s <= 0.0 || decision_delay_s < decision_large_s
                || cmp_to_trim_ps < 0.0 || clock_to_trim_ps < cmp_to_trim_ps
                || clock_to_trim_ps + RELEASE_BEFORE_FALL_PS >= CAL_PERIOD_PS)
            $fatal(1, "tb_logic: parameter out of range in %0s", path);
    endtask

    // Steps of decision n of the search, up and down
    function automatic int rise_step(input int n);
        case (n)
            1: return 10;
            2: return 7;
            3: return 5;
            4: return 3;
            5, 6: return 2;
            7, 8: return 1;
            default: return 0;
        endcase
    endfunction

    function automatic int fall_step(input int n);
        return n == 1 ? 11 : rise_step(n);
    endfunction

    // Distance from the null within which the later steps recover a wrong decision n
    function automatic real recovery(input int n);
        case (n)
            1: return 10.0;
            2: return 8.0;
            3: return 5.0;
            4: return 4.0;
            5: return 3.0;
            6, 7: return 1.0;
            default: return 0.0;
        endcase
    endfunction

    // Code that decision n judges when every decision before it is right
    function automatic int ideal_code(input real position, input int n);
        int code = RESET_CODE;
        for (int step = 1; step < n; step++)
            code += real'(code) < position ? rise_step(step) : -fall_step(step);
        return code;
    endfunction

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

    // Duty at a code position between two codes
    function automatic real duty_at_position(input real untrimmed_pct, input real position);
        int low;
        if (position <= 0.0) return duty_of(untrimmed_pct, 0);
        if (position >= 63.0) return duty_of(untrimmed_pct, 63);
        low = $floor(position);
        return duty_of(untrimmed_pct, low) + (position - low) * (duty_of(untrimmed_pct, low + 1) - duty_of(untrimmed_pct, low));
    endfunction

    // Duty at which the comparator trips, the offset being referred to duty
    function automatic real trip_duty(input real offset_pct);
        return 50.0 + offset_pct;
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

    // Null position at which decision n judges a code `distance` codes away, above the null for
    // a positive distance
    // Nulls within a tenth of a code of a code are skipped, and of equally good nulls the one
    // nearest `start` is taken.
    function automatic real null_for_decision(input int n, input real distance, input real start);
        real best = -1.0;
        real best_error = 1e9;
        real position;
        real error;
        for (int k = 0; k <= 1220; k++) begin
            position = 1.0 + 0.05 * k;
            if ($abs(position - $floor(position + 0.5)) < 0.1) continue;
            error = $abs(real'(ideal_code(position, n)) - position - distance) + 1e-3 * $abs(position - start);
            if (error < best_error) begin
                best = position;
                best_error = error;
            end
        end
        return best;
    endfunction

    task automatic check(input string name, input bit ok, input string details);
        cases++;
        if (ok) begin
            $display("  pass  %0s", name);
        end else begin
            failures++;
            case_failed = 1'b1;
            failed_cases.push_back(name);
            $display("  FAIL  %0s (%0s)", name, details);
        end
    endtask

    // Release the reset 0.2 ns before a falling edge, or at once while the clock is held
    task automatic release_reset;
        if (clock_enable) begin
            @(posedge cal_clk);
            #(CAL_PERIOD_PS / 2.0 - RELEASE_BEFORE_FALL_PS);
        end
        edges_since_release = 0;
        done_edge = -1;
        rst_n = 1'b1;
    endtask

    // Assert the reset, give the loop a new clock and detector offset, and release the reset once
    // the filter has settled
    task automatic restart(input real untrimmed_pct, input real offset_pct);
        rst_n = 1'b0;
        loop.clock.duty_reset_pct = untrimmed_pct;
        loop.detector.offset_pct = offset_pct;
        loop.detector.flip_next = 1'b0;
        #(settle_ps);
        release_reset();
    endtask

    // Move the trip point just before the decision of the next edge, so that the comparator sees
    // an input that resolves near_skew_ps after the candidates reach the select and changes cmp
    // The filter may take one more step in the time slot of the edge, so the input is set about
    // the mean of the two values that the comparator can see.
    task automatic set_near_null_input;
        real wanted_s;
        real input_v;
        real first_next;
        real second_next;
        real third_next;
        real step_s;
        logic wanted;
        wanted_s = (clock_to_trim_ps - cmp_to_trim_ps + near_skew_ps) * 1e-12;
        input_v = loop.half_step_v * $exp(-(wanted_s - decision_delay_s) / decision_log_s);
        step_s = `HOIMUX_STEP_S;
        first_next = loop.detector.first + (loop.clk_diff - loop.detector.first) * step_s / (filter_tau1_s + step_s);
        second_next = loop.detector.second + (first_next - loop.detector.second) * step_s / (filter_tau2_s + step_s);
        third_next = loop.detector.third + (second_next - loop.detector.third) * step_s / (preamp_tau_s + step_s);
        wanted = ~cmp;
        loop.trip_v = (loop.detector.third + third_next) / 2.0 - ((wanted ^ (detector_gain < 0.0)) ? input_v : -input_v);
    endtask

    // Follow a search from the release and judge its end
    task automatic follow_search(input string name, input real untrimmed_pct, input real trip);
        int final_code;
        int judged;
        real null_code;
        real error_pct;
        int nearest;
        real skew_ps;
        logic cmp_before;

        null_code = null_position(untrimmed_pct, trip);
        $display("%0s: untrimmed duty %0.3f%%, trip %0.3f%%, null at code %0.2f", name, untrimmed_pct, trip, null_code);

        // Take each falling edge up to the one that raises done
        // Decision n of the search is made on falling edge n + 2 after the release.
        for (int edge_number = 1; edge_number <= DONE_EDGE; edge_number++) begin
            @(negedge cal_clk);
            judged = trim;
            cmp_before = cmp;

            if (flip_step > 0 && edge_number == flip_step + 2) begin
                check($sformatf("%0s, step %0d judges code %0d", name, flip_step, ideal_code(null_code, flip_step)),
                      judged == ideal_code(null_code, flip_step), $sformatf("code %0d", judged));
                #(CAL_PERIOD_PS / 2.0 - 10.0);
                check($sformatf("%0s, wrong decision %0s the code", name, flip_raises ? "raises" : "lowers"),
                      cmp === flip_raises && loop.detector.flip_next === 1'b0, $sformatf("cmp %b", cmp));
            end

            if (near_step > 0 && edge_number == near_step + 2) begin
                #(CAL_PERIOD_PS / 2.0 - 10.0);
                skew_ps = 1e12 * loop.detector.decision_s + cmp_to_trim_ps - clock_to_trim_ps;
                $display("%0s: step %0d at code %0d decided in %0.1f ps, cmp %b to %b, cmp path %+0.1f ps after the clock path",
                         name, near_step, judged, 1e12 * loop.detector.decision_s, cmp_before, cmp, skew_ps);
                check($sformatf("%0s, cmp path within %0.0f ps of the clock path", name, NEAR_NULL_TOLERANCE_PS),
                      cmp !== cmp_before && $abs(skew_ps) <= NEAR_NULL_TOLERANCE_PS,
                      $sformatf("cmp %b to %b, %+0.1f ps", cmp_before, cmp, skew_ps));
            end

            if (flip_step > 0 && edge_number == flip_step + 1) begin
                #1.0;
                loop.detector.flip_next = 1'b1;
            end

            if (near_step > 0 && edge_number == near_step + 1) begin
                #(CAL_PERIOD_PS - 0.1);
                set_near_null_input();
            end
        end
        flip_step = 0;
        near_step = 0;

        // Read the code once done has reached the pins
        #(clock_to_trim_ps + 9.0);
        final_code = $isunknown(trim) ? -1 : trim;
        check({name, ", done"}, done === 1'b1 && done_edge == DONE_EDGE,
              $sformatf("done %b, raised on falling edge %0d", done, done_edge));

        // Judge the code against the code nearest the null
        // The last two decisions move one code each, so an ideal search ends within one code of the
        // null. The code may be one code from the nearest one, which leaves up to one and a half codes
        // for what the filter has not settled.
        error_pct = duty_of(untrimmed_pct, final_code) - trip;
        nearest = $rtoi($floor(null_code + 0.5));
        check($sformatf("%0s, code within one code of the nearest, %0d", name, nearest),
              final_code >= 0 && final_code >= nearest - 1 && final_code <= nearest + 1,
              $sformatf("code %0d, duty %+0.3f%% off the trip", final_code, error_pct));
        $display("%0s: code %0d, duty %+0.3f%% off the trip", name, final_code, error_pct);

        // Hold the code and done
        hold_changes = 0;
        holding = 1'b1;
        repeat (HOLD_EDGES) @(negedge cal_clk);
        #(clock_to_trim_ps + 10.0);
        holding = 1'b0;
        check({name, ", code held"}, hold_changes == 0 && trim === final_code[5:0] && done === 1'b1,
              $sformatf("%0d changes, code %0d, done %b", hold_changes, trim, done));
    endtask

    // Search at one untrimmed duty
    task automatic run_search(input string name, input real untrimmed_pct, input real offset_pct);
        restart(untrimmed_pct, offset_pct);
        follow_search(name, untrimmed_pct, trip_duty(offset_pct));
    endtask

    // Search beyond the trim range, which ends at code 0 or 63
    task automatic run_beyond(input string name, input real untrimmed_pct, input int end_code);
        restart(untrimmed_pct, base_offset_pct);
        follow_search(name, untrimmed_pct, trip_pct);
        check({name, ", end code"}, trim === end_code[5:0] && done === 1'b1,
              $sformatf("code %0d, done %b, expected %0d", trim, done, end_code));
    endtask

    // Search with decision n wrong, taken 0.3 codes inside its recovery distance from the null
    task automatic run_flip(input int n, input bit raises);
        real position;
        position = null_for_decision(n, raises ? recovery(n) - 0.3 : -(recovery(n) - 0.3), 7.3 + 6.1 * n);
        flip_step = n;
        flip_raises = raises;
        run_search($sformatf("wrong decision %0d %0s at code %0d, null %0.2f", n, raises ? "up" : "down",
                             ideal_code(position, n), position), untrimmed_for(position, trip_pct), base_offset_pct);
    endtask

    // Search with a near-null decision n that changes cmp as the candidates reach the select
    task automatic run_near_null(input int n, input real position, input real skew_ps);
        near_step = n;
        near_skew_ps = skew_ps;
        run_search($sformatf("near-null decision %0d at code %0d, null %0.2f, cmp path %+0.0f ps", n,
                             ideal_code(position, n), position, skew_ps), untrimmed_for(position, trip_pct), base_offset_pct);
    endtask

    // Search interrupted by a reset between two edges, then run again
    task automatic run_interrupted(input string name, input real untrimmed_pct, input int interrupt_edges);
        int interrupted_code;
        restart(untrimmed_pct, base_offset_pct);
        repeat (interrupt_edges) @(negedge cal_clk);
        #(CAL_PERIOD_PS / 4.0);
        interrupted_code = trim;
        rst_n = 1'b0;
        #(clock_to_trim_ps + 10.0);
        $display("%0s: reset after %0d edges at code %0d", name, interrupt_edges, interrupted_code);
        check({name, ", reset code"}, trim === RESET_CODE && done === 1'b0,
              $sformatf("code %0d, done %b", trim, done));

        // Keep the code at reset while the reset is held
        reset_deviations = 0;
        watching_reset = 1'b1;
        #(settle_ps + CAL_PERIOD_PS);
        watching_reset = 1'b0;
        check({name, ", held in reset"}, reset_deviations == 0,
              $sformatf("%0d deviations from code %0d", reset_deviations, RESET_CODE));

        release_reset();
        follow_search({name, " again"}, untrimmed_pct, trip_pct);
    endtask

    real offset_shifts_pct [0:3] = '{-0.3, -0.15, 0.15, 0.3};
    real offset_fractions [0:3] = '{0.27, 0.64, 0.41, 0.83};
    real low_pct;
    real high_pct;
    real margin_pct;
    real untrimmed_pct;
    real clock_offset_v;
    int low_end;
    string parameter_file;

    initial begin
        flip_step = 0;
        near_step = 0;
        if (!$value$plusargs("params=%s", parameter_file)) parameter_file = "tests/cases/logic_parameters.txt";
        read_parameters(parameter_file);

        // Hold the reset long enough for the filter to settle by the first decision, which comes
        // two periods and 0.2 ns after the release
        settle_ps = CAL_PERIOD_PS * $ceil((8.0e12 * (trim_tau_s + filter_tau1_s + filter_tau2_s + preamp_tau_s)
                                           - 2.0 * CAL_PERIOD_PS - RELEASE_BEFORE_FALL_PS) / CAL_PERIOD_PS);
        if (settle_ps < 0.0) settle_ps = 0.0;

        // Derive the untrimmed duties that codes 0 and 63 null
        trip_pct = trip_duty(base_offset_pct);
        low_pct = untrimmed_for(0.0, trip_pct);
        high_pct = untrimmed_for(63.0, trip_pct);
        low_end = 0;
        if (low_pct > high_pct) begin
            untrimmed_pct = low_pct;
            low_pct = high_pct;
            high_pct = untrimmed_pct;
            low_end = 63;
        end
        margin_pct = 10.0 * $abs(weight_pct[0]);
        $display("tb_logic: parameters from %0s", parameter_file);
        $display("tb_logic: trip %0.4f%%, codes 0 and 63 null untrimmed duties %0.3f%% and %0.3f%%",
                 trip_pct, untrimmed_for(0.0, trip_pct), untrimmed_for(63.0, trip_pct));
        $display("tb_logic: clock to trim %0.0f ps, cmp to trim %0.0f ps, decision %0.0f ps at half a step",
                 clock_to_trim_ps, cmp_to_trim_ps, 1e12 * decision_delay_s);

        // Start from power-up with the clock held low until after the release
        clock_enable = 1'b0;
        #100.0;
        fork
            #(clock_to_trim_ps + 10.0) armed = 1'b1;
        join_none
        untrimmed_pct = low_pct + 0.58 * (high_pct - low_pct);
        restart(untrimmed_pct, base_offset_pct);
        #(2.0 * CAL_PERIOD_PS);
        check("late clock, idle", trim === RESET_CODE && done === 1'b0, $sformatf("code %0d, done %b", trim, done));
        clock_enable = 1'b1;
        follow_search("late clock", untrimmed_pct, trip_pct);

        // Nulls inside the trim range
        for (int index = 0; index < INSIDE_CASES; index++) begin
            untrimmed_pct = low_pct + (index + 0.37) / INSIDE_CASES * (high_pct - low_pct);
            run_search($sformatf("inside %0.3f%%", untrimmed_pct), untrimmed_pct, base_offset_pct);
        end

        // Nulls beyond the trim range
        run_beyond($sformatf("beyond %0.3f%%", low_pct - margin_pct), low_pct - margin_pct, low_end);
        run_beyond($sformatf("beyond %0.3f%%", high_pct + margin_pct), high_pct + margin_pct, 63 - low_end);

        // Detector offsets
        foreach (offset_shifts_pct[index]) begin
            untrimmed_pct = low_pct + offset_fractions[index] * (high_pct - low_pct);
            run_search($sformatf("offset %+0.2f%%", offset_shifts_pct[index]), untrimmed_pct,
                       base_offset_pct + offset_shifts_pct[index]);
        end

        // One wrong decision at each step, each way, near the edge of its recovery
        for (int n = 1; n <= 7; n++) begin
            run_flip(n, 1'b1);
            run_flip(n, 1'b0);
        end

        // Near-null decisions whose cmp reaches the pins with the candidates
        run_near_null(4, 44.3, NEAR_NULL_SKEW_PS);
        run_near_null(5, 57.3, -NEAR_NULL_SKEW_PS);

        // Clock offsets across the specification's range, 2 mV apart
        // Each search must end within one code of the code nearest the null.
        for (int millivolts = -15; millivolts <= 15; millivolts += 2) begin
            clock_offset_v = 1e-3 * millivolts;
            untrimmed_pct = loop.clock.duty_at_offset(clock_offset_v);
            run_search($sformatf("clock offset %+0d mV", millivolts), untrimmed_pct, base_offset_pct);
        end

        // Reset in the middle of a search
        run_interrupted("reset mid-search", low_pct + 0.12 * (high_pct - low_pct), 5);

        check("known outputs", unknown_outputs == 0, $sformatf("%0d unknown output events", unknown_outputs));
        $display("tb_logic: %0d checks, %0d failed", cases, failures);
        foreach (failed_cases[index]) $display("tb_logic: failed: %0s", failed_cases[index]);
        $display("checks_failed = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
