// Calibration yield testbench

`timescale 1ps/1fs

module tb_calyield;

    localparam real RELEASE_AFTER_EDGE_PS = 600.0;
    localparam real RECORD_PS = 20200.0;
    localparam real SAMPLE_PS = 50.0;

    logic tick;
    logic cal_clk;
    logic rst_n = 1'b0;

    real clk_diff;
    real clk_cs1;
    real clk_cs2;
    logic [5:0] trim;
    logic done;
    logic cmp;

    string parameter_file;
    string trial_file;
    string result_file;

    hoimux_cal_loop loop (
        .tick(tick), .cal_clk(cal_clk), .rst_n(rst_n), .clk_diff(clk_diff), .clk_cs1(clk_cs1),
        .clk_cs2(clk_cs2), .trim(trim), .done(done), .cmp(cmp)
    );

    hoimux_bench_clocks clocks (.enable(1'b1), .tick(tick), .cal_clk(cal_clk));

    // Read the loop's parameters; the signal path's are skipped
    task automatic read_parameters(input string path);
        int handle;
        int index;
        logic [8*32-1:0] name;
        real value;
        bit seen [0:63];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "calyield: no parameter file %s", path);
        foreach (seen[k]) seen[k] = 1'b0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s %f\n", name, value) != 2) $fatal(1, "calyield: unreadable line in %s", path);
            loop.set_parameter(name, value, index);
            if (index >= 0) seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int k = 0; k < loop.PARAMETER_COUNT; k++)
            if (!seen[k]) $fatal(1, "calyield: loop parameter %0d missing in %s", k, path);
    endtask

    // Run each trial: clock offset and detector offset, reset, release, record the duty
    initial begin
        int trials;
        int results;
        int trial;
        real clock_offset_v;
        real detector_offset_pct;
        real delay_s;
        int index;
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "calyield: +params=FILE missing");
        if (!$value$plusargs("trials=%s", trial_file)) $fatal(1, "calyield: +trials=FILE missing");
        if (!$value$plusargs("results=%s", result_file)) $fatal(1, "calyield: +results=FILE missing");
        read_parameters(parameter_file);

        // Replace the logic's delays where a study asks for others
        if ($value$plusargs("clock_to_trim=%f", delay_s)) loop.set_parameter("clock_to_trim_s", delay_s, index);
        if ($value$plusargs("cmp_to_trim=%f", delay_s)) loop.set_parameter("cmp_to_trim_s", delay_s, index);
        $display("calyield: clock to trim %0.1f ps, cmp to trim %0.1f ps", 1e12 * loop.clock_to_trim_s, 1e12 * loop.cmp_to_trim_s);
        if (loop.cmp_to_trim_s < 0.0 || loop.clock_to_trim_s < loop.cmp_to_trim_s)
            $fatal(1, "calyield: cmp to trim must lie between 0 and the clock-to-trim delay");
        trials = $fopen(trial_file, "r");
        results = $fopen(result_file, "w");
        if (trials == 0 || results == 0) $fatal(1, "calyield: can't open %s or %s", trial_file, result_file);

        while (!$feof(trials)) begin
            if ($fscanf(trials, "%d %f %f\n", trial, clock_offset_v, detector_offset_pct) != 3)
                $fatal(1, "calyield: unreadable line in %s", trial_file);

            // Hold reset over three rising edges, then release 0.2 ns before a falling edge
            rst_n = 1'b0;
            loop.clock.duty_reset_pct = loop.clock.duty_at_offset(clock_offset_v);
            loop.detector.offset_pct = detector_offset_pct;
            repeat (2) @(posedge cal_clk);
            @(posedge cal_clk);
            #(RELEASE_AFTER_EDGE_PS) rst_n = 1'b1;

            // Write the duty every clock period after the release
            $fwrite(results, "%0d", trial);
            for (int k = 0; k < int'(RECORD_PS / SAMPLE_PS); k++) begin
                #(SAMPLE_PS);
                $fwrite(results, " %0.5f", loop.clock.duty_pct);
            end
            $fwrite(results, " code %0d done %0d\n", trim, done);
            if (trial % 100 == 0) $display("calyield: trial %0d, code %0d", trial, trim);
        end
        $fclose(trials);
        $fclose(results);
        $display("calyield: finished");
        $finish;
    end
endmodule
