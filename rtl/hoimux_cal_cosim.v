// hoimux_cal cosimulation wrapper

// Keep one vector each way, because the library generator reorders separate ports.
module hoimux_cal_cosim (
    input  wire [2:0]  in,
    output wire [12:0] out
);

    wire [5:0] up_next;
    wire [5:0] down_next;
    wire       running;

    // Map in = {rst_n, clk, cmp} and out = {done, up, down}
    // The select between up and down is left to the testbench, which gives it the routed delay
    // from cmp to the pins apart from the delay from the clock.
    hoimux_cal_search search (
        .clk       (in[1]),
        .rst_n     (in[2]),
        .cmp       (in[0]),
        .up_next   (up_next),
        .down_next (down_next),
        .running   (running),
        .done      (out[12])
    );

    hoimux_cal_codes codes (
        .clk       (in[1]),
        .running   (running),
        .up_next   (up_next),
        .down_next (down_next),
        .up        (out[11:6]),
        .down      (out[5:0])
    );

endmodule
