`timescale 1ns / 1ps

module reset_tb;

    localparam int WORDS_RUN = 2000;

    logic        clk_source = 1'b0;
    logic        clk_gear = 1'b0;
    logic        clk_word = 1'b0;
    logic        rst_n;
    logic [63:0] tx_word = 64'h0123_4567_89ab_cdef;
    logic [63:0] rx_word = '0;
    logic        dcc_dec = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [31:0] ser_data;
    logic [2:0]  ffe_pre;
    logic [3:0]  ffe_post;
    logic [6:0]  ffe_pre_units;
    logic [14:0] ffe_post_units;
    logic [1:0]  swing_code;
    logic [5:0]  duty_code;
    logic        dcc_strobe;
    logic        dcc_chop;
    logic        pd;
    logic [1:0]  rx_phase;
    logic [31:0] reg_rdata;
    logic        trained;
    logic        cal_fail;
    logic        locked;
    logic        scan_clipped;

    // clocks stop while rst_n holds the dividers
    always #1.6 clk_source = ~clk_source;
    always @(clk_source) clk_gear = clk_source && rst_n === 1'b1;
    always @(posedge clk_gear or negedge rst_n) begin
        if (!rst_n) clk_word <= 1'b0;
        else clk_word <= ~clk_word;
    end

    lane_ctrl dut (
        .clk_word(clk_word),
        .clk_gear(clk_gear),
        .rst_n(rst_n),
        .tx_word(tx_word),
        .ser_data(ser_data),
        .rx_word(rx_word),
        .ffe_pre(ffe_pre),
        .ffe_post(ffe_post),
        .ffe_pre_units(ffe_pre_units),
        .ffe_post_units(ffe_post_units),
        .swing_code(swing_code),
        .duty_code(duty_code),
        .dcc_strobe(dcc_strobe),
        .dcc_chop(dcc_chop),
        .dcc_dec(dcc_dec),
        .pd(pd),
        .rx_phase(rx_phase),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .trained(trained),
        .cal_fail(cal_fail),
        .locked(locked),
        .scan_clipped(scan_clipped)
    );

    // every output of lane_ctrl, one bit each
    logic [109:0] outputs;
    assign outputs = {ser_data, ffe_pre, ffe_post, ffe_pre_units, ffe_post_units, swing_code, duty_code, dcc_strobe,
                      dcc_chop, pd, rx_phase, reg_rdata, trained, cal_fail, locked, scan_clipped};

    logic [109:0] unknown = '0;
    integer      samples = 0;

    task automatic sample;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        end
        samples = samples + 1;
    endtask

    // outputs are sampled while reset is held with the clocks stopped, then on
    // every clk_word cycle after release, through the sequencer's steps up to
    // cal_fail, since the comparator never flips here.
    initial begin
        #1;
        rst_n = 1'b0;
        #20;
        sample();
        #20;
        rst_n = 1'b1;
        repeat (WORDS_RUN) begin
            @(negedge clk_word);
            sample();
        end
        $display("samples = %0d", samples);
        $display("cal_fail_reached = %0d", cal_fail === 1'b1);
        $display("unknown_bits = %0d", $countones(unknown));
        $display("output_bits = %0d", $bits(outputs));
        $finish;
    end

endmodule
