module lane_gearbox (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        clk_gear,
    input  logic        rst_gear_n,
    input  logic [1:0]  rate,
    input  logic        invert,
    input  logic [63:0] word,
    output logic [31:0] ser_data
);

    localparam logic [1:0] RATE_HALF    = 2'd1;
    localparam logic [1:0] RATE_QUARTER = 2'd2;

    // line order: word[0] is sent first. ser_data carries word[31:0] and then
    // word[63:32], and ser_data[0] is the first bit of each on the line, which
    // is the order that the TSPC tree expects.

    // the lower rates send each of the word's low 32 or 16 bits two or four
    // times running
    logic [63:0] line_word;

    always_comb begin
        for (int i = 0; i < 64; i++) begin
            case (rate)
                RATE_HALF: line_word[i] = word[i / 2];
                RATE_QUARTER: line_word[i] = word[i / 4];
                default: line_word[i] = word[i];
            endcase
        end
    end

    logic [63:0] word_held;
    logic        word_toggle;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            word_held <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_held <= invert ? ~line_word : line_word;
            word_toggle <= ~word_toggle;
        end
    end

    // the toggle differs from its copy only on the clk_gear edge midway through
    // a clk_word cycle, so the half order holds whichever edge each reset
    // synchroniser releases on. Both halves cross on that mid edge, one clk_gear
    // cycle after clk_word launched them.
    logic        toggle_seen;
    logic [31:0] upper_half;

    always_ff @(posedge clk_gear or negedge rst_gear_n) begin
        if (!rst_gear_n) begin
            toggle_seen <= 1'b0;
            upper_half <= '0;
            ser_data <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (word_toggle != toggle_seen) begin
                ser_data <= word_held[31:0];
                upper_half <= word_held[63:32];
            end else begin
                ser_data <= upper_half;
            end
        end
    end

endmodule
