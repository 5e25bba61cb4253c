module lane_duty #(
    parameter int SETTLE = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       decision,
    output logic       busy,
    output logic       done,
    output logic       range_end,
    output logic [5:0] code,
    output logic       chop,
    output logic       strobe,
    output logic [6:0] flip_plain,
    output logic [6:0] flip_chopped
);

    // each polarity is searched over the whole code range by six decisions.
    // The flip code is the lowest code whose decision, taken back through the
    // chopper, is high. The search keeps low below and high at or above the
    // flip, starting from -32 and +32, so it ends with the flip code in high.

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SETTLING = 3'd1;
    localparam logic [2:0] STROBE   = 3'd2;
    localparam logic [2:0] WAIT     = 3'd3;
    localparam logic [2:0] DECIDE   = 3'd4;
    localparam logic [2:0] DONE     = 3'd5;

    localparam logic signed [6:0] BELOW_RANGE = -7'sd32;
    localparam logic signed [6:0] ABOVE_RANGE = 7'sd32;

    logic [2:0]         phase;
    logic [$clog2(SETTLE + 1)-1:0] settle_count;
    logic [2:0]         decisions;
    logic signed [6:0]  low;
    logic signed [6:0]  high;
    logic signed [6:0]  code_wide;
    logic signed [6:0]  new_low;
    logic signed [6:0]  new_high;
    logic signed [7:0]  bound_sum;
    logic [5:0]         next_code;
    logic               above;
    logic signed [7:0]  flip_sum;
    logic [5:0]         midpoint;

    assign above = decision ^ chop;
    assign code_wide = {code[5], code};
    assign new_low = above ? low : code_wide;
    assign new_high = above ? code_wide : high;
    assign bound_sum = {new_low[6], new_low} + {new_high[6], new_high};
    assign next_code = bound_sum[6:1];

    // a flip at -31 or below, or at +31 or above, lies at the range end
    function automatic logic at_end(input logic signed [6:0] flip);
        return flip < -7'sd30 || flip > 7'sd30;
    endfunction

    // two polarities that never flip sum to +64, whose half is held at +31
    assign flip_sum = {flip_plain[6], flip_plain} + {new_high[6], new_high};
    assign midpoint = flip_sum[7:6] == 2'b01 ? 6'd31 : flip_sum[6:1];

    // halving drops the low bit
    logic unused_sum_bits;
    assign unused_sum_bits = &{1'b0, bound_sum[7], bound_sum[0], flip_sum[7], flip_sum[0]};

    assign busy = phase != IDLE;
    assign done = phase == DONE;

    // the comparator decides while strobe is high at the pin, and its decision
    // is registered on the edge that ends the strobe. Code, chop and strobe
    // each pass one output register, and the decision one input register, so
    // the decision is read two cycles after the strobe leaves this block.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            settle_count <= '0;
            decisions <= '0;
            low <= BELOW_RANGE;
            high <= ABOVE_RANGE;
            code <= '0;
            chop <= 1'b0;
            strobe <= 1'b0;
            range_end <= 1'b0;
            flip_plain <= '0;
            flip_chopped <= '0;
        end else if (cancel) begin
            phase <= IDLE;
            strobe <= 1'b0;
            chop <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase <= SETTLING;
                        settle_count <= '0;
                        decisions <= '0;
                        low <= BELOW_RANGE;
                        high <= ABOVE_RANGE;
                        code <= '0;
                        chop <= 1'b0;
                        range_end <= 1'b0;
                    end
                end

                // settle after every code or polarity change
                SETTLING: begin
                    if (settle_count == ($clog2(SETTLE + 1))'(SETTLE - 1)) begin
                        phase <= STROBE;
                        strobe <= 1'b1;
                    end
                    settle_count <= settle_count + 1'b1;
                end

                STROBE: begin
                    strobe <= 1'b0;
                    phase <= WAIT;
                end

                WAIT: phase <= DECIDE;

                DECIDE: begin
                    settle_count <= '0;
                    if (decisions != 3'd5) begin
                        low <= new_low;
                        high <= new_high;
                        code <= next_code;
                        decisions <= decisions + 3'd1;
                        phase <= SETTLING;
                    end else if (!chop) begin
                        flip_plain <= new_high;
                        low <= BELOW_RANGE;
                        high <= ABOVE_RANGE;
                        code <= '0;
                        chop <= 1'b1;
                        decisions <= '0;
                        phase <= SETTLING;
                    end else begin
                        flip_chopped <= new_high;
                        range_end <= at_end(flip_plain) || at_end(new_high);
                        code <= midpoint;
                        chop <= 1'b0;
                        phase <= DONE;
                    end
                end

                DONE: phase <= IDLE;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
