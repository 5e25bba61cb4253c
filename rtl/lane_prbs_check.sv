module lane_prbs_check #(
    parameter int LOCK_WORDS = 128,
    parameter int LOSS_WORDS = 4,
    parameter int LOSS_BITS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        clear_count,
    input  logic [1:0]  pattern,
    input  logic [1:0]  rate,
    input  logic        invert,
    input  logic [63:0] rx_word,
    output logic        locked,
    output logic        lock_lost,
    output logic [6:0]  word_errors,
    output logic [31:0] error_count
);

    localparam logic [1:0] RATE_HALF    = 2'd1;
    localparam logic [1:0] RATE_QUARTER = 2'd2;
    localparam logic [1:0] PRBS15       = 2'd1;
    localparam logic [1:0] PRBS31       = 2'd2;

    logic [63:0] received;
    logic [30:0] state;
    logic [63:0] expected;
    logic [30:0] expected_next;
    logic [30:0] received_history;
    logic [30:0] received_next;
    logic        seeded;
    localparam int GOOD_BITS = $clog2(LOCK_WORDS + 1);

    localparam int BAD_BITS = $clog2(LOSS_WORDS + 1);

    logic [GOOD_BITS-1:0] good_words;
    logic [BAD_BITS-1:0]  bad_words;
    logic [63:0] difference;
    logic        bad_word;
    logic        losing;

    lane_prbs_step step (
        .pattern(pattern),
        .rate(rate),
        .state(state),
        .word(expected),
        .next_state(expected_next)
    );

    // data bits of the received word: at the lower rates each is sent two or
    // four times, and one bit of each repeat is taken, at even or every fourth
    // place. Any alignment of the repeats then gives every data bit once.
    logic [63:0] data;
    logic [63:0] data_mask;
    logic [6:0]  loss_bits;
    logic [30:0] seed_mask;

    always_comb begin
        data = '0;
        case (rate)
            RATE_HALF: begin
                for (int i = 0; i < 32; i++) data[i] = received[2 * i];
                data_mask = {32'd0, {32{1'b1}}};
                loss_bits = 7'(LOSS_BITS / 2);
            end
            RATE_QUARTER: begin
                for (int i = 0; i < 16; i++) data[i] = received[4 * i];
                data_mask = {48'd0, {16{1'b1}}};
                loss_bits = 7'(LOSS_BITS / 4);
            end
            default: begin
                data = received;
                data_mask = '1;
                loss_bits = 7'(LOSS_BITS);
            end
        endcase

        case (pattern)
            PRBS15: seed_mask = 31'h0000_7fff;
            PRBS31: seed_mask = 31'h7fff_ffff;
            default: seed_mask = 31'h0000_007f;
        endcase
    end

    // the last 31 data bits received, so a word of 16 data bits can still seed PRBS31
    lane_prbs_advance received_advance (
        .rate(rate),
        .history(received_history),
        .bits(data),
        .next_history(received_next)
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
            received <= invert ? ~rx_word : rx_word;
        end
    end

    // A slipped stream is itself the same PRBS against the free-running
    // reference, so about half of each word's data bits are wrong (27 to 37
    // of 64 for PRBS7), but never more than half in two PRBS7 words running.
    // Lock is therefore dropped after LOSS_WORDS words in a row with a quarter
    // or more of their data bits wrong (LOSS_BITS of 64), and the search
    // starts again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            received_history <= '0;
        end else if (!run) begin
            received_history <= '0;
        end else begin
            received_history <= received_next;
        end
    end

    assign bad_word = word_errors >= loss_bits;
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
            state <= received_next;
            seeded <= 1'b1;
            bad_words <= '0;
            lock_lost <= 1'b0;
            if (seeded && (state & seed_mask) != '0 && ((data ^ expected) & data_mask) == '0) begin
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
            difference <= locked ? (data ^ expected) & data_mask : '0;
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
