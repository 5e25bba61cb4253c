module lane_prbs_step (
    input  logic [1:0]  pattern,
    input  logic [1:0]  rate,
    input  logic [30:0] state,
    output logic [63:0] word,
    output logic [30:0] next_state
);

    localparam logic [1:0] PRBS15 = 2'd1;
    localparam logic [1:0] PRBS31 = 2'd2;

    // Fibonacci form: state[k] is the bit sent k + 1 bits ago, and each new
    // bit is the xor of the two taps, shifted in at state[0].
    // PRBS7 x^7 + x^6 + 1, PRBS15 x^15 + x^14 + 1, PRBS31 x^31 + x^28 + 1
    function automatic logic [63:0] prbs_word(input logic [30:0] seed, input int order, input int tap);
        logic [30:0] shift;
        logic [63:0] bits;
        shift = seed;
        for (int i = 0; i < 64; i++) begin
            bits[i] = shift[order - 1] ^ shift[tap - 1];
            shift = {shift[29:0], bits[i]};
        end
        return bits;
    endfunction

    logic [63:0] word_short;
    logic [63:0] word_middle;
    logic [63:0] word_long;

    assign word_short = prbs_word(state, 7, 6);
    assign word_middle = prbs_word(state, 15, 14);
    assign word_long = prbs_word(state, 31, 28);
    assign word = (pattern == PRBS15) ? word_middle : ((pattern == PRBS31) ? word_long : word_short);

    lane_prbs_advance advance (
        .rate(rate),
        .history(state),
        .bits(word),
        .next_history(next_state)
    );

endmodule
