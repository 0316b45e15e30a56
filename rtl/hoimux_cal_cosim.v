// hoimux_cal cosimulation wrapper

// Keep one vector each way, because the library generator reorders separate ports.
module hoimux_cal_cosim (
    input  wire [2:0] in,
    output wire [6:0] out
);

    // Map in = {rst_n, clk, cmp} and out = {done, trim}
    hoimux_cal core (
        .clk   (in[1]),
        .rst_n (in[2]),
        .cmp   (in[0]),
        .trim  (out[5:0]),
        .done  (out[6])
    );

endmodule
