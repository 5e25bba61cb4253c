module lane_prbs_step (
    input  logic [6:0]  state,
    output logic [63:0] word,
    output logic [6:0]  next_state
);

    // x^7 + x^6 + 1, Fibonacci form: state[6] is the bit sent seven bits ago,
    // and each new bit is state[6] ^ state[5], shifted in at state[0]
    function automatic logic [63:0] prbs_word(input logic [6:0] seed);
        logic [6:0] shift;
        logic [63:0] bits;
        shift = seed;
        for (int i = 0; i < 64; i++) begin
            bits[i] = shift[6] ^ shift[5];
            shift = {shift[5:0], bits[i]};
        end
        return bits;
    endfunction

    assign word = prbs_word(state);
    assign next_state = {word[57], word[58], word[59], word[60], word[61], word[62], word[63]};

endmodule
