module lane_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [63:0] word
);

    logic [6:0]  state;
    logic [63:0] next_word;
    logic [6:0]  next_state;

    lane_prbs_step step (
        .state(state),
        .word(next_word),
        .next_state(next_state)
    );

    // seed 7'h7f, so the first word matches minpex.prbs.prbs7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            word <= '0;
        end else begin
            state <= next_state;
            word <= next_word;
        end
    end

endmodule
