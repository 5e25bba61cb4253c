module lane_prbs_check #(
    parameter int LOCK_WORDS = 128,
    parameter int LOSS_WORDS = 4,
    parameter int LOSS_BITS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        clear_count,
    input  logic [63:0] rx_word,
    output logic        locked,
    output logic        lock_lost,
    output logic [6:0]  word_errors,
    output logic [31:0] error_count
);

    logic [63:0] received;
    logic [6:0]  state;
    logic [63:0] expected;
    logic [6:0]  expected_next;
    logic        seeded;
    localparam int GOOD_BITS = $clog2(LOCK_WORDS + 1);

    localparam int BAD_BITS = $clog2(LOSS_WORDS + 1);

    logic [GOOD_BITS-1:0] good_words;
    logic [BAD_BITS-1:0]  bad_words;
    logic [63:0] difference;
    logic        bad_word;
    logic        losing;

    lane_prbs_step step (
        .state(state),
        .word(expected),
        .next_state(expected_next)
    );

    function automatic logic [6:0] popcount(input logic [63:0] bits);
        logic [6:0] total;
        total = '0;
        for (int i = 0; i < 64; i++) begin
            total = total + {6'd0, bits[i]};
        end
        return total;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            received <= '0;
        end else begin
            received <= rx_word;
        end
    end

    // A slipped stream is itself PRBS7 against the free-running reference, so
    // every word has 27 to 37 of its 64 bits wrong, but never more than half
    // in two words running. Lock is therefore dropped after LOSS_WORDS words in
    // a row with LOSS_BITS or more wrong, and the search starts again.
    assign bad_word = word_errors >= 7'(LOSS_BITS);
    assign losing = locked && bad_word && bad_words == BAD_BITS'(LOSS_WORDS - 1);

    // before lock the reference is reseeded from every received word, and a
    // word counts as good only if the word before it predicts it exactly. A
    // zero seed is never counted, so an idle line of zeros can't lock. After
    // lock the reference runs free.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            seeded <= 1'b0;
            good_words <= '0;
            bad_words <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else if (!run) begin
            state <= '0;
            seeded <= 1'b0;
            good_words <= '0;
            bad_words <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else if (!locked) begin
            state <= {received[57], received[58], received[59], received[60],
                      received[61], received[62], received[63]};
            seeded <= 1'b1;
            bad_words <= '0;
            lock_lost <= 1'b0;
            if (seeded && state != '0 && received == expected) begin
                if (good_words == GOOD_BITS'(LOCK_WORDS - 1)) begin
                    locked <= 1'b1;
                end
                good_words <= good_words + 1'b1;
            end else begin
                good_words <= '0;
            end
        end else if (losing) begin
            seeded <= 1'b0;
            good_words <= '0;
            bad_words <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b1;
        end else begin
            state <= expected_next;
            bad_words <= bad_word ? bad_words + 1'b1 : '0;
        end
    end

    // wrong bits of each word after lock. The mismatch is registered ahead of
    // its popcount to keep the count out of the reference's cycle, so
    // word_errors follows the word by two cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference <= '0;
            word_errors <= '0;
        end else if (!run) begin
            difference <= '0;
            word_errors <= '0;
        end else begin
            difference <= locked ? received ^ expected : '0;
            word_errors <= popcount(difference);
        end
    end

    // bit errors while locked, saturating
    logic [32:0] count_sum;
    assign count_sum = {1'b0, error_count} + {26'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_count <= '0;
        end else if (!run || clear_count) begin
            error_count <= '0;
        end else if (count_sum[32]) begin
            error_count <= '1;
        end else begin
            error_count <= count_sum[31:0];
        end
    end

endmodule
