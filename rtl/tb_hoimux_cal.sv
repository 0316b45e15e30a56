// hoimux_cal testbench

`timescale 1ps/1ps

module tb_hoimux_cal;

    localparam int PERIOD = 1600;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       done;

    real null_code;
    real flip_window;
    int  flip_at;
    int  flips;
    int  edges;
    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;

    hoimux_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .done(done));

    always #(PERIOD/2) clk = ~clk;

    // Count falling edges since the reset release
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    // Plant: the comparator judges the code present at the falling edge, before the logic loads
    // its registers on the same edge. Decision k of the search is made on falling edge k + 2
    // after the release. That decision is inverted when the code lies within flip_window of the
    // null, as an unsettled filter would do after a large step.
    always @(negedge clk) begin
        logic decision;
        decision = real'(trim) < null_code;
        if (rst_n && edges + 1 == 2 + flip_at && (real'(trim) - null_code) <= flip_window
                && (null_code - real'(trim)) <= flip_window) begin
            decision = ~decision;
            flips++;
        end
        cmp <= #150 decision;
    end

    // Flag unknown outputs at every edge while not in reset
    always @(clk) begin
        #1;
        if (rst_n && ($isunknown(trim) || $isunknown(done))) unknown_outputs++;
    end

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s (trim %0d, done %b, edge %0d)", name, trim, done, edges);
        end
    endtask

    task automatic run_case(input real target, input int flip, input real window = 0.0);
        real clamped;
        real reach;
        int  done_edge, final_code;
        bit  held;

        null_code = target;
        flips = 0;
        flip_at = flip;
        flip_window = window;
        $display("null %0.2f, wrong decision %0d within %0.1f", target, flip, window);

        // Assert reset away from the clock edges
        @(negedge clk);
        #300 rst_n = 1'b0;
        #100;
        check("reset code and done", trim === 6'b100000 && done === 1'b0);
        repeat (3) @(posedge clk);
        #400 rst_n = 1'b1;

        // Wait for done, counting the falling edges after release
        done_edge = -1;
        repeat (14) begin
            @(negedge clk);
            #10;
            if (done === 1'b1 && done_edge < 0) done_edge = edges;
        end
        check("done at falling edge 11", done_edge == 11);

        // Compare the final code with the null
        // The last two steps are one code each way, so the final code lies within one code of the
        // null and may be either neighbour of an integer null. No step follows the last decision,
        // so a wrong one adds its window to that code.
        clamped = target < 0.0 ? 0.0 : (target > 63.0 ? 63.0 : target);
        reach = flip == 8 ? 1.0 + window : 1.0;
        final_code = trim;
        if (flip > 0) check("one decision inverted", flips == 1);
        check($sformatf("final code %0d within %0.1f of %0.2f", final_code, reach, clamped),
              real'(final_code) >= clamped - reach && real'(final_code) <= clamped + reach);

        // Hold the code once done, whatever the comparator decides
        held = 1'b1;
        repeat (6) begin
            @(negedge clk);
            #400;
            if (trim !== final_code[5:0] || done !== 1'b1) held = 1'b0;
        end
        check("code held", held);
    endtask

    initial begin
        // Assert reset from an unknown state
        #20 rst_n = 1'b0;
        #50;
        check("known outputs in reset", !$isunknown(trim) && !$isunknown(done));

        // Nulls across the range, both ends and beyond
        run_case(-3.0, -10);
        run_case(0.3, -10);
        run_case(5.5, -10);
        run_case(17.3, -10);
        run_case(31.5, -10);
        run_case(32.4, -10);
        run_case(40.8, -10);
        run_case(62.6, -10);
        run_case(63.4, -10);
        run_case(70.0, -10);

        // One wrong decision at each step, within the error that the later steps recover
        // The windows are 10, 8, 5, 4, 3, 1 and 1 codes for decisions 1 to 7. Each null is placed
        // so that the decision is taken inside its window, on either side of the null.
        run_case(31.5, 1, 10.0);
        run_case(38.0, 1, 10.0);
        run_case(25.0, 1, 10.0);
        run_case(47.7, 2, 8.0);
        run_case(20.2, 2, 8.0);
        run_case(44.6, 3, 5.0);
        run_case(14.2, 3, 5.0);
        run_case(36.6, 4, 4.0);
        run_case(9.6, 4, 4.0);
        run_case(56.4, 5, 3.0);
        run_case(23.6, 5, 3.0);
        run_case(40.4, 6, 1.0);
        run_case(27.5, 6, 1.0);
        run_case(50.3, 7, 1.0);
        run_case(6.7, 7, 1.0);
        run_case(33.2, 8, 1.0);
        run_case(58.9, 8, 1.0);

        // Every integer null
        for (int n = 0; n < 64; n++) run_case(real'(n) + 0.5, -10);

        check("no unknown output after reset", unknown_outputs == 0);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
