// hoimux calibration search state

// Every register loads on the falling edge of clk, the edge on which the comparator fires. At
// that edge cmp still holds the previous decision, so the registers take it as settled, and the
// new decision then reaches the pins through the select alone. The code at the pins is up or
// down of the last edge, chosen by cmp.
//
// The next edge needs up and down for both values of the decision that is still being made. Its
// eight candidates are sums of up or down of the edge before (the code for either value of the
// previous decision) and the steps of the next two decisions, and the edge only selects two of
// them with the previous decision and cmp. No adder lies on a path from cmp. A six-bit adder does
// not fit one period at the slow Liberty corner, so each edge's sums take two periods: up and
// down are copied into one of two banks by the edge's parity, and each bank holds them, with the
// steps, until the edge after next. The steps keep every reachable code within 0 to 63, so the
// sums need no clamp.
module hoimux_cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] up_next,
    output logic [5:0] down_next,
    output logic       running,
    output logic       done
);

    localparam int DECISIONS = 8;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam int FIRST_RISE = 10;
    localparam int FIRST_FALL = 11;

    logic [1:0] release_sync;
    logic [3:0] edge_count;
    logic [3:0] edge_next;

    // Copies of the bank and the previous decision for the next edge
    // Each copy drives the six selects of one candidate, because a buffer tree on one register
    // would not fit the period at the slow Liberty corner. Each is a module of its own, so that
    // synthesis cannot merge the copies.
    logic [4:0] bank;
    logic [7:0] previous;
    logic [5:0] base [0:1][0:1];
    logic [3:0][5:0] offset [0:1];
    logic [7:0][5:0] sum [0:1];
    logic [5:0] own_up [0:1];
    logic [5:0] own_down [0:1];
    logic [5:0] up_high;
    logic [5:0] up_low;
    logic [5:0] down_high;
    logic [5:0] down_low;

    // Move of decision n for a decision bit, zero outside the search
    // The steps are 10 or 11, 7, 5, 3, 2, 2, 1 and 1. The first step down is one larger so that
    // the search reaches code 0 as well as 63, and the last decision rounds by one code either way.
    function automatic int move(input int n, input logic decision);
        int step;
        case (n)
            1:       step = decision ? FIRST_RISE : FIRST_FALL;
            2:       step = 7;
            3:       step = 5;
            4:       step = 3;
            5, 6:    step = 2;
            7, 8:    step = 1;
            default: step = 0;
        endcase
        return decision ? step : -step;
    endfunction

    // Offset of the candidates that edge n + 1 selects, indexed by {decision n, up}
    function automatic logic [5:0] offset_of(input int n, input int index);
        int value;
        value = move(n, index[1]) + move(n + 1, index[0]);
        return value[5:0];
    endfunction

    // Synchronise the reset release
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // Run from the release on
    // The synchronised release is the reset of every other register, so that they hold their reset
    // values until the search starts with no enable in their paths. After the last decision every
    // step is zero, so up and down both hold the final code and the pins keep it whatever the
    // comparator decides.
    assign running = release_sync[1];

    // Count the edges of the search up to the one that raises done
    assign edge_next = (edge_count <= 4'(DECISIONS)) ? edge_count + 4'd1 : edge_count;

    // Copy up, down and the steps into the bank of this edge
    // Both banks take the reset code before the release, with the steps that the first two
    // edges select from them.
    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            edge_count <= 4'd0;
            for (int index = 0; index < 2; index++) begin
                base[index][1] <= RESET_CODE;
                base[index][0] <= RESET_CODE;
                for (int k = 0; k < 4; k++) offset[index][k] <= offset_of(index == 1 ? 0 : 1, k);
            end
        end else begin
            edge_count <= edge_next;
            base[bank[4]][1] <= own_up[bank[4]];
            base[bank[4]][0] <= own_down[bank[4]];
            for (int k = 0; k < 4; k++) offset[bank[4]][k] <= offset_of(int'(edge_next) + 1, k);
        end
    end

    // Add the steps of each bank
    for (genvar bank_index = 0; bank_index < 2; bank_index++) begin : banks
        hoimux_cal_sums sums (
            .up(base[bank_index][1]), .down(base[bank_index][0]), .offset(offset[bank_index]),
            .sum(sum[bank_index])
        );
    end

    // Select by the bank and the previous decision, then by cmp, which comes last
    // The sums are indexed by {decision n - 1, decision n, up}.
    assign up_high   = previous[0] ? sum[bank[0]][7] : sum[bank[0]][3];
    assign up_low    = previous[1] ? sum[bank[1]][5] : sum[bank[1]][1];
    assign down_high = previous[2] ? sum[bank[2]][6] : sum[bank[2]][2];
    assign down_low  = previous[3] ? sum[bank[3]][4] : sum[bank[3]][0];

    hoimux_cal_pick pick (
        .cmp(cmp), .up_high(up_high), .up_low(up_low), .down_high(down_high), .down_low(down_low),
        .up_next(up_next), .down_next(down_next)
    );

    // Select each bank's own candidates for itself
    // The bank that an edge loads is the one whose sums that edge selects, so its own candidates need
    // no select by bank, which keeps the bank's enable off the longest path into it.
    for (genvar bank_index = 0; bank_index < 2; bank_index++) begin : own
        hoimux_cal_pick pick (
            .cmp(cmp),
            .up_high(previous[4 + 2 * bank_index] ? sum[bank_index][7] : sum[bank_index][3]),
            .up_low(previous[4 + 2 * bank_index] ? sum[bank_index][5] : sum[bank_index][1]),
            .down_high(previous[5 + 2 * bank_index] ? sum[bank_index][6] : sum[bank_index][2]),
            .down_low(previous[5 + 2 * bank_index] ? sum[bank_index][4] : sum[bank_index][0]),
            .up_next(own_up[bank_index]), .down_next(own_down[bank_index])
        );
    end

    // Keep the decision and the bank of the next edge
    for (genvar copy = 0; copy < 8; copy++) begin : previous_copies
        hoimux_cal_flop #(.RESET_VALUE(1'b0)) flop (.clk(clk), .running(running), .d(cmp), .q(previous[copy]));
    end

    for (genvar copy = 0; copy < 5; copy++) begin : bank_copies
        hoimux_cal_flop #(.RESET_VALUE(1'b1)) flop (.clk(clk), .running(running), .d(~bank[copy]), .q(bank[copy]));
    end

    always_ff @(negedge clk or negedge running) begin
        if (!running) done <= 1'b0;
        else          done <= edge_next == 4'(DECISIONS + 1);
    end

endmodule

// One register of the search
(* keep_hierarchy *)
module hoimux_cal_flop #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic running,
    input  logic d,
    output logic q
);

    always_ff @(negedge clk or negedge running) begin
        if (!running) q <= RESET_VALUE;
        else          q <= d;
    end

endmodule

// Sums of one bank, indexed by {decision n - 1, decision n, up}
// Synthesis keeps this module whole, because it would otherwise share the adders behind a select
// by the previous decision and so bring them onto the one-period path from that register.
(* keep_hierarchy *)
module hoimux_cal_sums (
    input  logic [5:0] up,
    input  logic [5:0] down,
    input  logic [3:0][5:0] offset,
    output logic [7:0][5:0] sum
);

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            sum[k + 4] = up + offset[k];
            sum[k]     = down + offset[k];
        end
    end

endmodule

// Candidates of the next edge by cmp
// Synthesis keeps this module whole, so that cmp meets only the last select on its way to the
// registers and is not moved ahead of the selects by the bank and the previous decision.
(* keep_hierarchy *)
module hoimux_cal_pick (
    input  logic       cmp,
    input  logic [5:0] up_high,
    input  logic [5:0] up_low,
    input  logic [5:0] down_high,
    input  logic [5:0] down_low,
    output logic [5:0] up_next,
    output logic [5:0] down_next
);

    assign up_next = cmp ? up_high : up_low;
    assign down_next = cmp ? down_high : down_low;

endmodule

// Codes at the select
module hoimux_cal_codes (
    input  logic       clk,
    input  logic       running,
    input  logic [5:0] up_next,
    input  logic [5:0] down_next,
    output logic [5:0] up,
    output logic [5:0] down
);

    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            up   <= 6'd32;
            down <= 6'd32;
        end else begin
            up   <= up_next;
            down <= down_next;
        end
    end

endmodule
