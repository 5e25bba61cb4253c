module lane_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic [1:0]  rate,
    output logic [63:0] word
);

    logic [30:0] state;
    logic [63:0] next_word;
    logic [30:0] next_state;
    logic [1:0]  pattern_held;

    lane_prbs_step step (
        .pattern(pattern),
        .rate(rate),
        .state(state),
        .word(next_word),
        .next_state(next_state)
    );

    // seed of all ones, so the first PRBS7 word matches minpex.prbs.prbs7.
    // A new pattern reseeds, since the last bits of PRBS31 may all be zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '1;
            word <= '0;
            pattern_held <= '0;
        end else begin
            pattern_held <= pattern;
            if (pattern != pattern_held) begin
                state <= '1;
            end else begin
                state <= next_state;
            end
            word <= next_word;
        end
    end

endmodule
