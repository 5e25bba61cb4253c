module lane_prbs_advance (
    input  logic [1:0]  rate,
    input  logic [30:0] history,
    input  logic [63:0] bits,
    output logic [30:0] next_history
);

    // history[k] is the bit sent k + 1 bits ago. A word carries 64 data bits
    // at rate 0, 32 at rate 1 and 16 at rate 2, in its low bits, bits[0] first.
    localparam logic [1:0] RATE_HALF    = 2'd1;
    localparam logic [1:0] RATE_QUARTER = 2'd2;

    logic [30:0] after_full;
    logic [30:0] after_half;
    logic [15:0] after_quarter;

    always_comb begin
        for (int k = 0; k < 31; k++) begin
            after_full[k] = bits[63 - k];
            after_half[k] = bits[31 - k];
        end
        for (int k = 0; k < 16; k++) begin
            after_quarter[k] = bits[15 - k];
        end
    end

    assign next_history = (rate == RATE_HALF) ? after_half
                          : ((rate == RATE_QUARTER) ? {history[14:0], after_quarter} : after_full);

    // only the quarter rate keeps part of the old history
    logic unused_history;
    assign unused_history = &{1'b0, history[30:15]};

endmodule
