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
    logic [4:0] step;
    logic signed [7:0] moved;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // Count the search cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                      cycle <= 4'd0;
        else if (release_sync[1] && !done) cycle <= cycle + 4'd1;
    end

    // Pick the step of this decision (one redundant step of 2)
    always_comb begin
        case (cycle)
            4'd0:    step = 5'd16;
            4'd1:    step = 5'd8;
            4'd2:    step = 5'd4;
            4'd3:    step = 5'd2;
            4'd4:    step = 5'd2;
            4'd5:    step = 5'd1;
            default: step = 5'd0;
        endcase
    end

    // Move the code up when the duty is high; the last decision only rounds up
    always_comb begin
        if (cycle == LAST_DECISION)
            moved = $signed({2'b00, trim}) + (cmp ? 8'sd1 : 8'sd0);
        else if (cmp)
            moved = $signed({2'b00, trim}) + $signed({3'b000, step});
        else
            moved = $signed({2'b00, trim}) - $signed({3'b000, step});
    end

    // Update and clamp the code, then hold it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 6'b100000;
            done <= 1'b0;
        end else if (release_sync[1] && !done) begin
            if (cycle <= LAST_DECISION) begin
                if (moved < 0)       trim <= 6'd0;
                else if (moved > 63) trim <= 6'd63;
                else                 trim <= moved[5:0];
            end
            if (cycle == LAST_DECISION + 4'd1) done <= 1'b1;
        end
    end

endmodule
