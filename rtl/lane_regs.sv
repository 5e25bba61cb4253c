module lane_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    // stored codes
    output logic [2:0]  tap_pre,
    output logic [3:0]  tap_post,
    output logic [5:0]  duty_stored,
    input  logic        post_load,
    input  logic [3:0]  post_value,
    input  logic        duty_load,
    input  logic [5:0]  duty_value,

    // mode and control
    output logic        mode_scan,
    output logic        mode_duty_manual,
    output logic        mode_tx_data,
    output logic        mode_idle,
    output logic [1:0]  rate,
    output logic [1:0]  pattern,
    output logic        invert_line,
    output logic        invert_check,
    output logic        mode_change,
    output logic [1:0]  swing,
    output logic [3:0]  scan_post_first,
    output logic [3:0]  scan_post_last,
    output logic        retrain,
    output logic        clear,

    // status
    input  logic        trained,
    input  logic        cal_fail,
    input  logic        locked,
    input  logic        scan_clipped,
    input  logic        lock_lost,
    input  logic        pd,
    input  logic [3:0]  state,
    input  logic [3:0]  fail_state,
    input  logic [31:0] error_count,
    input  logic [6:0]  flip_plain,
    input  logic [6:0]  flip_chopped,
    input  logic [5:0]  scan_start_code,
    input  logic [6:0]  scan_width,
    input  logic [3:0]  scan_post
);

    localparam logic [5:0] ADDR_TAPS        = 6'h00;
    localparam logic [5:0] ADDR_DUTY        = 6'h01;
    localparam logic [5:0] ADDR_MODE        = 6'h02;
    localparam logic [5:0] ADDR_CONTROL     = 6'h03;
    localparam logic [5:0] ADDR_STATUS      = 6'h04;
    localparam logic [5:0] ADDR_ERRORS      = 6'h05;
    localparam logic [5:0] ADDR_FLIP        = 6'h06;
    localparam logic [5:0] ADDR_SCAN_RANGE  = 6'h07;
    localparam logic [5:0] ADDR_SCAN_RESULT = 6'h08;
    localparam logic [5:0] ADDR_SWING       = 6'h09;

    // rate 3, pattern 3 and swing 4 to 7 are not defined
    localparam logic [1:0] RATE_LAST    = 2'd2;
    localparam logic [1:0] PATTERN_LAST = 2'd2;
    localparam logic [1:0] SWING_RESET  = 2'd1;

    // tap clamp: post is kept up to 14 and pre takes what is left of 14
    logic [2:0] pre_written;
    logic [3:0] post_written;
    logic [3:0] post_clamped;
    logic [3:0] pre_room;
    logic [2:0] pre_clamped;
    logic       tap_clamp;

    assign pre_written = reg_wdata[2:0];
    assign post_written = reg_wdata[11:8];
    assign post_clamped = (post_written > 4'd14) ? 4'd14 : post_written;
    assign pre_room = 4'd14 - post_clamped;
    assign pre_clamped = ({1'b0, pre_written} > pre_room) ? pre_room[2:0] : pre_written;
    assign tap_clamp = (pre_clamped != pre_written) || (post_clamped != post_written);

    logic write_taps;
    logic write_duty;
    logic write_mode;
    logic write_control;
    logic write_scan_range;
    logic write_swing;
    logic write_unknown;

    assign write_taps = reg_we && reg_addr == ADDR_TAPS;
    assign write_duty = reg_we && reg_addr == ADDR_DUTY;
    assign write_mode = reg_we && reg_addr == ADDR_MODE;
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_scan_range = reg_we && reg_addr == ADDR_SCAN_RANGE;
    assign write_swing = reg_we && reg_addr == ADDR_SWING;
    assign write_unknown = reg_we && !(write_taps || write_duty || write_mode
                                       || write_control || write_scan_range || write_swing);

    // a mode or swing write with a code that is not defined is dropped whole
    logic [1:0] rate_written;
    logic [1:0] pattern_written;
    logic       mode_good;
    logic       swing_good;
    logic       write_bad_code;

    assign rate_written = reg_wdata[5:4];
    assign pattern_written = reg_wdata[9:8];
    assign mode_good = rate_written <= RATE_LAST && pattern_written <= PATTERN_LAST;
    assign swing_good = reg_wdata[2] == 1'b0;
    assign write_bad_code = (write_mode && !mode_good) || (write_swing && !swing_good);

    logic clamped;
    logic bad_address;
    logic bad_code;
    logic lock_dropped;

    // codes; an internal load wins over a bus write in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_pre <= 3'd0;
            tap_post <= 4'd10;
            duty_stored <= 6'd0;
            clamped <= 1'b0;
        end else begin
            if (post_load) begin
                tap_post <= (post_value > 4'd14 - {1'b0, tap_pre}) ? 4'd14 - {1'b0, tap_pre} : post_value;
            end else if (write_taps) begin
                tap_pre <= pre_clamped;
                tap_post <= post_clamped;
            end

            if (write_taps) begin
                clamped <= tap_clamp;
            end else if (clear) begin
                clamped <= 1'b0;
            end

            if (duty_load) begin
                duty_stored <= duty_value;
            end else if (write_duty) begin
                duty_stored <= reg_wdata[5:0];
            end
        end
    end

    // mode, scan range, control pulses and the sticky flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_scan <= 1'b0;
            mode_duty_manual <= 1'b0;
            mode_tx_data <= 1'b0;
            mode_idle <= 1'b0;
            rate <= '0;
            pattern <= '0;
            invert_line <= 1'b0;
            invert_check <= 1'b0;
            mode_change <= 1'b0;
            swing <= SWING_RESET;
            scan_post_first <= 4'd0;
            scan_post_last <= 4'd14;
            retrain <= 1'b0;
            clear <= 1'b0;
            bad_address <= 1'b0;
            bad_code <= 1'b0;
            lock_dropped <= 1'b0;
        end else begin
            if (write_mode && mode_good) begin
                mode_scan <= reg_wdata[0];
                mode_duty_manual <= reg_wdata[1];
                mode_tx_data <= reg_wdata[2];
                mode_idle <= reg_wdata[3];
                rate <= rate_written;
                pattern <= pattern_written;
                invert_line <= reg_wdata[12];
                invert_check <= reg_wdata[13];
            end
            mode_change <= write_mode && mode_good && (rate_written != rate || pattern_written != pattern);

            if (write_swing && swing_good) begin
                swing <= reg_wdata[1:0];
            end

            if (write_scan_range) begin
                scan_post_first <= reg_wdata[3:0];
                scan_post_last <= reg_wdata[11:8];
            end

            retrain <= write_control && reg_wdata[0];
            clear <= write_control && reg_wdata[1];

            if (write_unknown) begin
                bad_address <= 1'b1;
            end else if (clear) begin
                bad_address <= 1'b0;
            end

            if (write_bad_code) begin
                bad_code <= 1'b1;
            end else if (clear) begin
                bad_code <= 1'b0;
            end

            if (lock_lost) begin
                lock_dropped <= 1'b1;
            end else if (clear) begin
                lock_dropped <= 1'b0;
            end
        end
    end

    // read back
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_TAPS: begin
                read_value[2:0] = tap_pre;
                read_value[11:8] = tap_post;
            end
            ADDR_DUTY: read_value[5:0] = duty_stored;
            ADDR_MODE: begin
                read_value[3:0] = {mode_idle, mode_tx_data, mode_duty_manual, mode_scan};
                read_value[5:4] = rate;
                read_value[9:8] = pattern;
                read_value[13:12] = {invert_check, invert_line};
            end
            ADDR_STATUS: begin
                read_value[7:0] = {lock_dropped, pd, bad_address, clamped, scan_clipped, locked, cal_fail, trained};
                read_value[11:8] = state;
                read_value[15:12] = fail_state;
                read_value[16] = bad_code;
            end
            ADDR_ERRORS: read_value = error_count;
            ADDR_FLIP: begin
                read_value[6:0] = flip_plain;
                read_value[14:8] = flip_chopped;
            end
            ADDR_SCAN_RANGE: begin
                read_value[3:0] = scan_post_first;
                read_value[11:8] = scan_post_last;
            end
            ADDR_SCAN_RESULT: begin
                read_value[5:0] = scan_start_code;
                read_value[14:8] = scan_width;
                read_value[19:16] = scan_post;
            end
            ADDR_SWING: read_value[1:0] = swing;
            default: read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            reg_rdata <= read_value;
        end
    end

    logic unused_wdata;
    assign unused_wdata = &{1'b0, reg_wdata[31:14], reg_wdata[7:6]};

endmodule
