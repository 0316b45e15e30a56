// hoimux calibration search

module hoimux_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       done
);

    logic [5:0] up_next;
    logic [5:0] down_next;
    logic       running;
    logic       cmp_search;

    // Buffer cmp once for the search
    // The comparator then drives the six selects at the pins and this buffer alone, so that its
    // load stays small and the decision's path to the pins is one select long. The flow keeps the
    // cell where it is.
`ifdef HOIMUX_KIT_CELLS
    sg13g2_buf_4 cmp_buffer (.A(cmp), .X(cmp_search));
`else
    assign cmp_search = cmp;
`endif

    hoimux_cal_search search (
        .clk(clk), .rst_n(rst_n), .cmp(cmp_search), .up_next(up_next), .down_next(down_next),
        .running(running), .done(done)
    );

    hoimux_cal_select select (
        .clk(clk), .running(running), .cmp(cmp), .up_next(up_next), .down_next(down_next), .trim(trim)
    );

endmodule

// The comparator's latched decision picks one of the two prepared codes on its way to the pins.
// The codes are held in registers of their own that drive the select alone, and synthesis keeps
// this module whole, so that cmp reaches each trim pin through one select.
(* keep_hierarchy *)
module hoimux_cal_select (
    input  logic       clk,
    input  logic       running,
    input  logic       cmp,
    input  logic [5:0] up_next,
    input  logic [5:0] down_next,
    output logic [5:0] trim
);

    logic [5:0] up;
    logic [5:0] down;

    hoimux_cal_codes codes (
        .clk(clk), .running(running), .up_next(up_next), .down_next(down_next), .up(up), .down(down)
    );

    assign trim = cmp ? up : down;

endmodule
