// hoimux calibration search

module hoimux_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       done
);

    // The comparator fires on the falling edge of clk and its latch holds the decision, so cmp is
    // taken straight into the code register on the next rising edge. The comparator latch and this
    // register are the two flops of the cmp synchroniser; a further flop would make every decision
    // judge a code two cycles old.

    localparam logic [3:0] LAST_DECISION = 4'd6;

    logic [1:0] release_sync;
    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic [4:0] step_next;
    logic [4:0] rise;
    logic [4:0] fall;
    logic [5:0] code;
    logic       finished;
    logic       searching;
    logic [5:0] up;
    logic [5:0] down;
    logic [5:0] decided;
    logic       finish;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // Count the search cycles
    assign cycle_next = (release_sync[1] && !finished) ? cycle + 4'd1 : cycle;
    assign finish = finished || (release_sync[1] && cycle == LAST_DECISION + 4'd1);

    // Pick the step of the next decision (one redundant step of 2)
    always_comb begin
        case (cycle_next)
            4'd0:    step_next = 5'd16;
            4'd1:    step_next = 5'd8;
            4'd2:    step_next = 5'd4;
            4'd3:    step_next = 5'd2;
            4'd4:    step_next = 5'd2;
            4'd5:    step_next = 5'd1;
            default: step_next = 5'd0;
        endcase
    end

    // Register the steps one cycle ahead; the last decision only rounds up
    // Decoding the count a cycle early keeps it off the path from the code register through
    // the adders, which is the longest internal path at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 4'd0;
            rise      <= 5'd16;
            fall      <= 5'd16;
            searching <= 1'b0;
        end else begin
            cycle     <= cycle_next;
            rise      <= (cycle_next == LAST_DECISION) ? 5'd1 : step_next;
            fall      <= step_next;
            searching <= release_sync[0] && !finish && cycle_next <= LAST_DECISION;
        end
    end

    // Prepare both clamped codes ahead of cmp
    // The cmp input arrives late in the cycle, so it only selects between two codes that were
    // settled from registered state.
    always_comb begin
        logic [6:0] raised;
        logic [6:0] lowered;
        raised  = {1'b0, code} + {2'b00, rise};
        lowered = {1'b0, code} - {2'b00, fall};
        up   = raised[6]  ? 6'd63 : raised[5:0];
        down = lowered[6] ? 6'd0  : lowered[5:0];
        if (!searching) begin
            up   = code;
            down = code;
        end
    end

    hoimux_cal_output outputs (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .up(up), .down(down), .finish(finish),
        .decided(decided), .trim(trim), .done(done)
    );

    // Keep the search state apart from the output registers
    // Each output register drives its pin alone, and these copies carry the internal loads.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 6'b100000;
            finished <= 1'b0;
        end else begin
            code     <= decided;
            finished <= finish;
        end
    end

endmodule

// Synthesis keeps this module whole, so that cmp cannot be folded back into the adders and the
// output registers are not merged with their internal copies.
(* keep_hierarchy *)
module hoimux_cal_output (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [5:0] up,
    input  logic [5:0] down,
    input  logic       finish,
    output logic [5:0] decided,
    output logic [5:0] trim,
    output logic       done
);

    assign decided = cmp ? up : down;

    // Register the outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 6'b100000;
            done <= 1'b0;
        end else begin
            trim <= decided;
            done <= finish;
        end
    end

endmodule
