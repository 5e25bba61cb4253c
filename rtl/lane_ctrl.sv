module lane_ctrl #(
    // waits and time-outs in clk_word cycles (6.4 ns)
    parameter int RESET_WAIT = 16,
    parameter int BIAS_WAIT = 313,
    parameter int DUTY_SETTLE = 24,
    parameter int DUTY_TIMEOUT = 375,
    parameter int LOCK_WORDS = 128,
    parameter int LOCK_TIMEOUT = 141,
    parameter int SCAN_SETTLE = 24,
    parameter int SCAN_WORDS = 32,
    parameter int SCAN_SPAN = 8,
    parameter int SCAN_TIMEOUT = 15 * (2 * SCAN_SPAN + 1) * (2 * (SCAN_SETTLE + LOCK_TIMEOUT + SCAN_WORDS) + 1) + 64,
    parameter int TIMER_BITS = 20
) (
    input  logic        clk_word,
    input  logic        clk_gear,
    input  logic        rst_n,

    input  logic [63:0] tx_word,
    output logic [31:0] ser_data,
    input  logic [63:0] rx_word,

    output logic [2:0]  ffe_pre,
    output logic [3:0]  ffe_post,
    output logic [6:0]  ffe_pre_units,
    output logic [14:0] ffe_post_units,
    output logic [1:0]  swing_code,
    output logic [5:0]  duty_code,
    output logic        dcc_strobe,
    output logic        dcc_chop,
    input  logic        dcc_dec,
    output logic        pd,
    output logic [1:0]  rx_phase,

    input  logic [5:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    output logic        trained,
    output logic        cal_fail,
    output logic        locked,
    output logic        scan_clipped
);

    localparam logic [3:0] STATE_RESET     = 4'd0;
    localparam logic [3:0] STATE_DUTY      = 4'd2;
    localparam logic [3:0] STATE_SCAN      = 4'd4;
    localparam logic [3:0] STATE_WAKE_DUTY = 4'd9;

    // reset release, one synchroniser a clock
    logic rst_word_n;
    logic rst_gear_n;

    lane_reset_sync word_reset (
        .clk(clk_word),
        .rst_n(rst_n),
        .rst_sync_n(rst_word_n)
    );

    lane_reset_sync gear_reset (
        .clk(clk_gear),
        .rst_n(rst_n),
        .rst_sync_n(rst_gear_n)
    );

    // registers
    logic [2:0]  tap_pre;
    logic [3:0]  tap_post;
    logic [5:0]  duty_stored;
    logic        post_load;
    logic        duty_load;
    logic [5:0]  duty_value;
    logic        mode_scan;
    logic        mode_duty_manual;
    logic        mode_tx_data;
    logic        mode_idle;
    logic [1:0]  rate;
    logic [1:0]  pattern;
    logic        invert_line;
    logic        invert_check;
    logic        mode_change;
    logic [1:0]  swing;
    logic [3:0]  scan_post_first;
    logic [3:0]  scan_post_last;
    logic        retrain;
    logic        clear;
    logic [3:0]  state;
    logic [3:0]  fail_state;
    logic [31:0] error_count;
    logic [6:0]  flip_plain;
    logic [6:0]  flip_chopped;
    logic [5:0]  region_start;
    logic [6:0]  region_width;
    logic [3:0]  region_post;
    logic [5:0]  scan_code;
    logic [3:0]  scan_post;
    logic [1:0]  scan_phase;
    logic        scan_clipped_flag;
    logic [6:0]  scan_shift;
    logic [6:0]  word_errors;
    logic        lock_lost;

    lane_regs registers (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .tap_pre(tap_pre),
        .tap_post(tap_post),
        .duty_stored(duty_stored),
        .post_load(post_load),
        .post_value(scan_post),
        .duty_load(duty_load),
        .duty_value(duty_value),
        .mode_scan(mode_scan),
        .mode_duty_manual(mode_duty_manual),
        .mode_tx_data(mode_tx_data),
        .mode_idle(mode_idle),
        .rate(rate),
        .pattern(pattern),
        .invert_line(invert_line),
        .invert_check(invert_check),
        .mode_change(mode_change),
        .swing(swing),
        .scan_post_first(scan_post_first),
        .scan_post_last(scan_post_last),
        .retrain(retrain),
        .clear(clear),
        .trained(trained),
        .cal_fail(cal_fail),
        .locked(locked),
        .scan_clipped(scan_clipped),
        .lock_lost(lock_lost),
        .pd(pd),
        .state(state),
        .fail_state(fail_state),
        .error_count(error_count),
        .flip_plain(flip_plain),
        .flip_chopped(flip_chopped),
        .scan_start_code(region_start),
        .scan_width(region_width),
        .scan_post(region_post)
    );

    // sequencer
    logic duty_start;
    logic duty_busy;
    logic duty_done;
    logic duty_range_end;
    logic scan_start;
    logic scan_busy;
    logic scan_done;
    logic scan_fail;
    logic check_run;

    lane_seq #(
        .TIMER_BITS(TIMER_BITS),
        .RESET_WAIT(RESET_WAIT),
        .BIAS_WAIT(BIAS_WAIT),
        .DUTY_TIMEOUT(DUTY_TIMEOUT),
        .LOCK_TIMEOUT(LOCK_TIMEOUT),
        .SCAN_TIMEOUT(SCAN_TIMEOUT)
    ) sequencer (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .retrain(retrain),
        .mode_change(mode_change),
        .mode_scan(mode_scan),
        .mode_duty_manual(mode_duty_manual),
        .mode_idle(mode_idle),
        .duty_done(duty_done),
        .duty_range_end(duty_range_end),
        .scan_done(scan_done),
        .scan_fail(scan_fail),
        .locked(locked),
        .lock_lost(lock_lost),
        .state(state),
        .fail_state(fail_state),
        .duty_start(duty_start),
        .scan_start(scan_start),
        .check_run(check_run),
        .pd(pd),
        .trained(trained),
        .cal_fail(cal_fail)
    );

    // duty loop
    logic       decision;
    logic [5:0] duty_loop_code;
    logic       duty_loop_chop;
    logic       duty_loop_strobe;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            decision <= 1'b0;
        end else begin
            decision <= dcc_dec;
        end
    end

    lane_duty #(
        .SETTLE(DUTY_SETTLE)
    ) duty_loop (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(duty_start),
        .cancel(state != STATE_DUTY && state != STATE_WAKE_DUTY),
        .decision(decision),
        .busy(duty_busy),
        .done(duty_done),
        .range_end(duty_range_end),
        .code(duty_loop_code),
        .chop(duty_loop_chop),
        .strobe(duty_loop_strobe),
        .flip_plain(flip_plain),
        .flip_chopped(flip_chopped)
    );

    // margin scan

    lane_scan #(
        .SETTLE(SCAN_SETTLE),
        .WORDS(SCAN_WORDS),
        .SPAN(SCAN_SPAN),
        .RELOCK(LOCK_TIMEOUT)
    ) margin_scan (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .start(scan_start),
        .cancel(state != STATE_SCAN),
        .clear(state == STATE_RESET),
        .detector_code(duty_stored),
        .tap_pre(tap_pre),
        .post_stored(tap_post),
        .post_first(scan_post_first),
        .post_last(scan_post_last),
        .word_errors(word_errors),
        .locked(locked),
        .busy(scan_busy),
        .done(scan_done),
        .fail(scan_fail),
        .clipped(scan_clipped_flag),
        .code(scan_code),
        .post(scan_post),
        .rx_phase(scan_phase),
        .offset(scan_shift),
        .region_start(region_start),
        .region_width(region_width),
        .region_post(region_post)
    );

    assign scan_clipped = scan_clipped_flag;

    // The scan's offset from the detector's code is kept, and a wake recheck
    // applies it to the midpoint that it finds, so a drift during idle moves
    // the scan's code with the detector's. Cold calibration and reset drop it.
    logic signed [6:0] duty_offset;
    logic signed [7:0] woken_sum;
    logic [5:0]        woken_code;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            duty_offset <= '0;
        end else if (state == STATE_RESET || (state == STATE_DUTY && duty_done)) begin
            duty_offset <= '0;
        end else if (scan_done && !scan_fail) begin
            duty_offset <= scan_shift;
        end
    end

    assign woken_sum = {{2{duty_loop_code[5]}}, duty_loop_code} + {duty_offset[6], duty_offset};
    assign woken_code = (woken_sum < -8'sd32) ? 6'h20 : ((woken_sum > 8'sd31) ? 6'h1f : woken_sum[5:0]);

    // results back into the stored codes
    assign post_load = scan_done && !scan_fail;
    assign duty_load = (duty_done && !duty_range_end) || (scan_done && !scan_fail);
    assign duty_value = scan_done ? scan_code : ((state == STATE_WAKE_DUTY) ? woken_code : duty_loop_code);

    // code outputs; the post code is held within 14 - pre while the scan drives it
    logic [3:0] post_selected;
    logic [3:0] post_room;

    assign post_selected = scan_busy ? scan_post : tap_post;
    assign post_room = 4'd14 - {1'b0, tap_pre};

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            ffe_pre <= '0;
            ffe_post <= '0;
            duty_code <= '0;
            dcc_strobe <= 1'b0;
            dcc_chop <= 1'b0;
            rx_phase <= '0;
            swing_code <= 2'd1;
        end else begin
            ffe_pre <= tap_pre;
            ffe_post <= (post_selected > post_room) ? post_room : post_selected;
            duty_code <= duty_busy ? duty_loop_code : (scan_busy ? scan_code : duty_stored);
            dcc_strobe <= duty_busy && duty_loop_strobe;
            dcc_chop <= duty_busy && duty_loop_chop;
            rx_phase <= scan_busy ? scan_phase : 2'd0;
            swing_code <= swing;
        end
    end

    // thermometer units for the driver, registered on the same edge as the binary codes
    lane_tap_units tap_units (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .pre(tap_pre),
        .post((post_selected > post_room) ? post_room : post_selected),
        .pre_units(ffe_pre_units),
        .post_units(ffe_post_units)
    );

    // 1010 while the duty loop calibrates or rechecks, since the detector reads the main tap's predriver
    // output; the PRBS otherwise while training, tx_word once trained if the mode asks for it. The line sends
    // word[0] first, and the even bits reach the final muxes' even inputs. The 1010 is never repeated or
    // inverted, so the detector sees the same line at every rate and polarity.
    localparam logic [63:0] CLOCK_WORD = {32{2'b01}};
    logic [63:0] prbs_word;
    logic        send_clock;

    assign send_clock = state == STATE_DUTY || state == STATE_WAKE_DUTY;

    lane_prbs_gen generator (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .pattern(pattern),
        .rate(rate),
        .word(prbs_word)
    );

    lane_gearbox gearbox (
        .clk_word(clk_word),
        .rst_word_n(rst_word_n),
        .clk_gear(clk_gear),
        .rst_gear_n(rst_gear_n),
        .rate(send_clock ? 2'd0 : rate),
        .invert(!send_clock && invert_line),
        .word(send_clock ? CLOCK_WORD : ((trained && mode_tx_data) ? tx_word : prbs_word)),
        .ser_data(ser_data)
    );

    lane_prbs_check #(
        .LOCK_WORDS(LOCK_WORDS)
    ) prbs_checker (
        .clk(clk_word),
        .rst_n(rst_word_n),
        .run(check_run && !(trained && mode_tx_data)),
        .clear_count(clear),
        .pattern(pattern),
        .rate(rate),
        .invert(invert_check),
        .rx_word(rx_word),
        .locked(locked),
        .lock_lost(lock_lost),
        .word_errors(word_errors),
        .error_count(error_count)
    );

endmodule
