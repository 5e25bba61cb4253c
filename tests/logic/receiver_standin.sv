`timescale 1ns / 1ps

module receiver_standin (
    input  logic        clk_word,
    input  logic        clk_gear,
    input  logic [31:0] ser_data,
    input  logic        pd,
    input  logic [1:0]  rx_phase,
    input  logic [5:0]  duty_code,
    input  logic [3:0]  ffe_post,
    output logic [63:0] rx_word
);

    integer low_edge = -32;
    integer high_edge = 31;
    integer best_post = 10;
    integer own_post = -1;
    integer own_low = 0;
    integer own_high = 0;
    logic   dead = 1'b0;
    integer inject_words = 0;
    logic [63:0] inject_mask = '0;
    integer early_seen = 0;
    integer late_seen = 0;
    integer late_bits = 0;

    logic [31:0] first_half = '0;
    logic        second = 1'b0;
    logic [63:0] assembled = '0;
    logic [63:0] previous = '0;

    task automatic configure_eye(input integer low, input integer high, input integer post);
        low_edge = low;
        high_edge = high;
        best_post = post;
        own_post = -1;
    endtask

    // one post code with an eye of its own, which the closing doesn't move
    task automatic configure_post(input integer post, input integer low, input integer high);
        own_post = post;
        own_low = low;
        own_high = high;
    endtask

    // from now on every bit comes one bit later, as after a slip in the receiver
    task automatic slip;
        late_bits = late_bits + 1;
    endtask

    task automatic inject(input integer words, input logic [63:0] mask);
        inject_words = words;
        inject_mask = mask;
    endtask

    // sampling early errs below the eye's low duty edge and sampling late above
    // its high edge, and both edges close by one code for each post code away
    // from best_post.
    function automatic logic eye_error(input logic [1:0] phase, input logic [5:0] code, input logic [3:0] post);
        integer value;
        integer closing;
        value = code[5] ? integer'(code) - 64 : integer'(code);
        closing = (integer'(post) > best_post) ? integer'(post) - best_post : best_post - integer'(post);
        if (integer'(post) == own_post) begin
            if (phase == 2'd1) return value < own_low;
            if (phase == 2'd2) return value > own_high;
            return 1'b0;
        end
        if (phase == 2'd1) return value < low_edge + closing;
        if (phase == 2'd2) return value > high_edge - closing;
        return 1'b0;
    endfunction

    // words come back at an arbitrary bit alignment, zero while pd is high or the line is dead
    always @(negedge clk_gear) begin
        if (second) assembled <= {ser_data, first_half};
        else first_half <= ser_data;
        second <= ~second;
    end

    function automatic logic [63:0] line_word;
        logic [127:0] both;
        both = {assembled, previous} >> (64 - late_bits);
        return both[63:0];
    endfunction

    always @(posedge clk_word) begin
        previous <= assembled;
        if (rx_phase == 2'd1) early_seen = early_seen + 1;
        if (rx_phase == 2'd2) late_seen = late_seen + 1;
        if (pd || dead) begin
            rx_word <= '0;
        end else if (inject_words > 0) begin
            rx_word <= line_word() ^ inject_mask;
            inject_words = inject_words - 1;
        end else if (eye_error(rx_phase, duty_code, ffe_post)) begin
            rx_word <= line_word() ^ 64'h20;
        end else begin
            rx_word <= line_word();
        end
    end

    initial rx_word = '0;

endmodule
