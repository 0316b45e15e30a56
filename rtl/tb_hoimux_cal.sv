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
    int  flip_at;
    int  edges;
    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;

    hoimux_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .done(done));

    always #(PERIOD/2) clk = ~clk;

    // Count rising edges since the reset release
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    // Plant: the comparator judges the code present at the falling edge. The decision that the
    // logic takes at edge 3 + flip_at is inverted when the code lies within two of the null,
    // as an unsettled filter would do after a large step.
    always @(negedge clk) begin
        logic decision;
        decision = real'(trim) < null_code;
        if (rst_n && edges + 1 == 3 + flip_at && (real'(trim) - null_code) <= 2.0 && (null_code - real'(trim)) <= 2.0)
            decision = ~decision;
        cmp <= #150 decision;
    end

    // Flag unknown outputs at every edge while not in reset
    always @(posedge clk) begin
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

    task automatic run_case(input real target, input int flip);
        real clamped;
        int  low, high, done_edge, final_code;
        bit  held;

        null_code = target;
        flip_at = flip;
        $display("null %0.2f, wrong decision %0d", target, flip);

        // Assert reset away from the clock edges
        @(negedge clk);
        #300 rst_n = 1'b0;
        #100;
        check("reset code and done", trim === 6'b100000 && done === 1'b0);
        repeat (3) @(posedge clk);
        #400 rst_n = 1'b1;

        // Wait for done, counting the edges after release
        done_edge = -1;
        repeat (14) begin
            @(posedge clk);
            #10;
            if (done === 1'b1 && done_edge < 0) done_edge = edges;
        end
        check("done at edge 10", done_edge == 10);

        // Compare the final code with the null
        clamped = target < 0.0 ? 0.0 : (target > 63.0 ? 63.0 : target);
        low = $floor(clamped);
        high = $ceil(clamped);
        final_code = trim;
        check($sformatf("final code %0d within %0d..%0d", final_code, low, high), final_code >= low && final_code <= high);

        // Hold the code once done
        held = 1'b1;
        repeat (6) begin
            @(posedge clk);
            #10;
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

        // One wrong early decision within two codes of the null
        run_case(31.5, 1);
        run_case(47.7, 1);
        run_case(14.2, 2);
        run_case(23.6, 2);
        run_case(35.1, 3);
        run_case(9.6, 3);
        run_case(56.4, 2);

        // Every integer null
        for (int n = 0; n < 64; n++) run_case(real'(n) + 0.5, -10);

        check("no unknown output after reset", unknown_outputs == 0);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
