`timescale 1ns / 1ps

module lane_ctrl_tb;

    localparam real GEAR_HALF_NS = 1.6;
    localparam real WORD_NS = 6.4;

    localparam logic [5:0] TAPS = 6'h00;
    localparam logic [5:0] DUTY = 6'h01;
    localparam logic [5:0] MODE = 6'h02;
    localparam logic [5:0] CONTROL = 6'h03;
    localparam logic [5:0] STATUS = 6'h04;
    localparam logic [5:0] ERRORS = 6'h05;
    localparam logic [5:0] FLIP = 6'h06;
    localparam logic [5:0] SCAN_RANGE = 6'h07;
    localparam logic [5:0] SCAN_RESULT = 6'h08;
    localparam logic [5:0] SWING = 6'h09;

    // MODE fields
    localparam int RATE_SHIFT = 4;
    localparam int PATTERN_SHIFT = 8;
    localparam logic [31:0] INVERT_LINE = 32'h1000;
    localparam logic [31:0] INVERT_CHECK = 32'h2000;
    localparam int STATUS_BAD_CODE = 16;

    localparam logic [3:0] STATE_RESET = 4'd0;
    localparam logic [3:0] STATE_DUTY = 4'd2;
    localparam logic [3:0] STATE_SCAN = 4'd4;
    localparam logic [3:0] STATE_LOCK = 4'd5;
    localparam logic [3:0] STATE_READY = 4'd6;
    localparam logic [3:0] STATE_WAKE_DUTY = 4'd9;

    localparam int STATUS_LOCK_LOST = 7;

    localparam int DUTY_TIMEOUT = 375;
    localparam int LOCK_TIMEOUT = 141;

    // first 128 bits of minpex.prbs.prbs7(), first bit in bit 0
    localparam logic [127:0] PRBS_BITS = 128'h7f54cee9_637b5b24_70be5734_4f143040;

    logic        clk_source = 1'b0;
    logic        clk_gear = 1'b0;
    logic        clk_word = 1'b0;
    logic        rst_n;
    logic [63:0] tx_word = '0;
    logic [31:0] ser_data;
    logic [63:0] rx_word;
    logic [2:0]  ffe_pre;
    logic [3:0]  ffe_post;
    logic [6:0]  ffe_pre_units;
    logic [14:0] ffe_post_units;
    logic [1:0]  swing_code;
    logic [5:0]  duty_code;
    logic        dcc_strobe;
    logic        dcc_chop;
    logic        dcc_dec;
    logic        pd;
    logic [1:0]  rx_phase;
    logic [5:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic        trained;
    logic        cal_fail;
    logic        locked;
    logic        scan_clipped;

    integer failures = 0;
    integer cases_run = 0;

    // clocks stop while rst_n holds the dividers
    always #(GEAR_HALF_NS) clk_source = ~clk_source;
    always @(clk_source) clk_gear = clk_source && rst_n;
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

    detector_standin detector (
        .duty_code(duty_code),
        .dcc_chop(dcc_chop),
        .dcc_strobe(dcc_strobe),
        .dcc_dec(dcc_dec)
    );

    receiver_standin receiver (
        .clk_word(clk_word),
        .clk_gear(clk_gear),
        .ser_data(ser_data),
        .pd(pd),
        .rx_phase(rx_phase),
        .duty_code(duty_code),
        .ffe_post(ffe_post),
        .rx_word(rx_word)
    );

    // checks

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    function automatic integer signed6(input logic [5:0] code);
        return code[5] ? integer'(code) - 64 : integer'(code);
    endfunction

    function automatic integer signed7(input logic [6:0] code);
        return code[6] ? integer'(code) - 128 : integer'(code);
    endfunction

    function automatic logic [14:0] units(input logic [3:0] code);
        return 15'((16'd1 << code) - 16'd1);
    endfunction

    function automatic integer distance(input integer a, input real b);
        real d;
        d = real'(a) - b;
        return (d < 0.0) ? integer'($ceil(-d)) : integer'($ceil(d));
    endfunction

    // register access, driven away from the clock edge

    task automatic reg_write(input logic [5:0] addr, input logic [31:0] data);
        @(negedge clk_word);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_word);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [5:0] addr, output logic [31:0] data);
        @(negedge clk_word);
        reg_addr = addr;
        @(negedge clk_word);
        data = reg_rdata;
    endtask

    task automatic wait_words(input integer count);
        repeat (count) @(posedge clk_word);
    endtask

    // waits for trained or cal_fail, and returns the words waited
    task automatic wait_outcome(input integer limit, output integer waited);
        waited = 0;
        while (!trained && !cal_fail && waited < limit) begin
            @(posedge clk_word);
            waited = waited + 1;
        end
    endtask

    // a new stored post code, with the stored pre code kept
    task automatic store_post(input logic [3:0] post);
        logic [31:0] taps;
        reg_read(TAPS, taps);
        reg_write(TAPS, {20'd0, post, 5'd0, taps[2:0]});
    endtask

    task automatic retrain(input logic [31:0] mode);
        reg_write(MODE, mode);
        reg_write(CONTROL, 32'h3);
        wait_words(4);
        check(!trained && !cal_fail && pd, "retrain restarts the sequence");
    endtask

    // cases

    task automatic case_prbs_order;
        integer seen;
        integer waited;
        cases_run = cases_run + 1;
        seen = 0;
        waited = 0;
        while (seen < 4 && waited < 200) begin
            @(negedge clk_gear);
            waited = waited + 1;
            if (seen > 0 || ser_data != '0) begin
                check(ser_data == PRBS_BITS[32 * seen +: 32], $sformatf("PRBS word %0d on ser_data is %h, expected %h",
                                                              seen, ser_data, PRBS_BITS[32 * seen +: 32]));
                seen = seen + 1;
            end
        end
        check(seen == 4, "PRBS words reached ser_data");
    endtask

    task automatic case_training(input real centre, input real offset);
        integer waited;
        logic [31:0] flips;
        integer early;
        cases_run = cases_run + 1;
        early = detector.early_strobes;
        detector.configure(centre, offset, -1);
        receiver.configure_eye(-32, 31, 10);
        retrain(32'h0);
        wait_outcome(4000, waited);
        check(trained && !cal_fail, $sformatf("training with offset %0.1f codes reaches trained", offset));
        check(locked, "checker locked when trained");
        check(distance(signed6(duty_code), centre) <= 1,
              $sformatf("duty code %0d within one code of %0.2f", signed6(duty_code), centre));
        reg_read(FLIP, flips);
        check(distance(signed7(flips[6:0]), centre - offset) <= 1 && distance(signed7(flips[14:8]), centre + offset) <= 1,
              $sformatf("flip codes %0d and %0d", signed7(flips[6:0]), signed7(flips[14:8])));
        check(detector.early_strobes == early, "every strobe came after the settle time");
        $display("training offset %0.1f: trained after %0d words, duty code %0d, flips %0d %0d", offset, waited,
                 signed6(duty_code), signed7(flips[6:0]), signed7(flips[14:8]));
    endtask

    task automatic case_clamp;
        logic [31:0] value;
        logic [31:0] status;
        cases_run = cases_run + 1;
        reg_write(TAPS, 32'h0f07);
        reg_read(TAPS, value);
        reg_read(STATUS, status);
        check(value[2:0] == 3'd0 && value[11:8] == 4'd14, $sformatf("pre 7 post 15 stored as pre %0d post %0d",
                                                                     value[2:0], value[11:8]));
        check(status[4], "clamp flagged");
        wait_words(2);
        check(ffe_pre == 3'd0 && ffe_post == 4'd14, "clamped taps at the outputs");

        reg_write(TAPS, 32'h0c05);
        reg_read(TAPS, value);
        check(value[2:0] == 3'd2 && value[11:8] == 4'd12, "pre 5 post 12 stored as pre 2 post 12");

        reg_write(TAPS, 32'h0a03);
        reg_read(TAPS, value);
        reg_read(STATUS, status);
        check(value[2:0] == 3'd3 && value[11:8] == 4'd10 && !status[4], "pre 3 post 10 kept, clamp flag cleared");
        wait_words(2);
        check(ffe_pre == 3'd3 && ffe_post == 4'd10, "taps at the outputs");
    endtask

    // thermometer outputs against the binary ones at a few codes, on every
    // word from the write on, so a one-word lag between them fails as well
    task automatic check_units(input logic [2:0] pre, input logic [3:0] post);
        logic [31:0] value;
        reg_write(TAPS, {20'd0, post, 5'd0, pre});
        repeat (3) begin
            @(negedge clk_word);
            check({8'd0, ffe_pre_units} == units({1'b0, ffe_pre}) && ffe_post_units == units(ffe_post),
                  $sformatf("units pre %b post %b for pre %0d post %0d", ffe_pre_units, ffe_post_units,
                            ffe_pre, ffe_post));
        end
        check(ffe_pre == pre && ffe_post == post, $sformatf("pre %0d post %0d at the outputs", pre, post));
        reg_read(TAPS, value);
        check(value[2:0] == pre && value[11:8] == post, $sformatf("pre %0d post %0d stored", pre, post));
    endtask

    task automatic case_tap_units;
        cases_run = cases_run + 1;
        check_units(3'd0, 4'd0);
        check_units(3'd7, 4'd7);
        check_units(3'd1, 4'd13);
        check_units(3'd5, 4'd2);
        check_units(3'd0, 4'd14);
        check(ffe_pre_units == 7'h00 && ffe_post_units == 15'h3fff, "pre 0 post 14 as units");
        check_units(3'd3, 4'd10);
        check(ffe_pre_units == 7'h07 && ffe_post_units == 15'h03ff, "pre 3 post 10 as units");
    endtask

    task automatic case_unknown_address;
        logic [31:0] before_taps;
        logic [31:0] before_duty;
        logic [31:0] before_mode;
        logic [31:0] value;
        logic [31:0] status;
        cases_run = cases_run + 1;
        reg_read(STATUS, status);
        check(!status[5], "no unknown write flagged before the case");
        reg_read(TAPS, before_taps);
        reg_read(DUTY, before_duty);
        reg_read(MODE, before_mode);
        reg_write(6'h3f, 32'hffff_ffff);
        reg_write(ERRORS, 32'hffff_ffff);
        reg_read(STATUS, status);
        check(status[5], "write to an unknown address flagged");
        reg_read(TAPS, value);
        check(value == before_taps, "taps unchanged");
        reg_read(DUTY, value);
        check(value == before_duty, "duty unchanged");
        reg_read(MODE, value);
        check(value == before_mode, "mode unchanged");
        reg_read(6'h3f, value);
        check(value == '0, "unknown address reads zero");
        reg_write(CONTROL, 32'h2);
        reg_read(STATUS, status);
        check(!status[5], "flag cleared");
    endtask

    task automatic case_error_count;
        logic [31:0] count;
        cases_run = cases_run + 1;
        check(trained && locked, "trained before counting errors");
        reg_write(CONTROL, 32'h2);
        wait_words(4);
        reg_read(ERRORS, count);
        check(count == 0, $sformatf("no errors on a clean line, read %0d", count));
        @(negedge clk_word);
        receiver.inject(5, 64'h0000_0100_0000_0000);
        wait_words(20);
        @(negedge clk_word);
        receiver.inject(1, 64'h8000_0000_0000_0011);
        wait_words(20);
        reg_read(ERRORS, count);
        check(count == 8, $sformatf("8 injected bit errors counted as %0d", count));
        check(locked, "checker still locked");
    endtask

    task automatic case_gearbox;
        integer sent;
        integer index;
        integer seen;
        integer expected;
        logic [31:0] value;
        cases_run = cases_run + 1;
        reg_write(MODE, 32'h4);
        fork
            begin
                for (sent = 0; sent < 64; sent++) begin
                    @(negedge clk_word);
                    tx_word = {16'hc1de, 16'(sent), 16'hc0de, 16'(sent)};
                end
            end
            begin
                seen = 0;
                expected = -1;
                for (index = 0; index < 100; index++) begin
                    @(negedge clk_gear);
                    value = ser_data;
                    if (expected < 0 && value[31:16] == 16'hc0de && value[15:0] != 16'd0) begin
                        expected = 2 * integer'(value[15:0]);
                    end
                    if (expected >= 0 && seen < 32) begin
                        check(value == {(expected % 2) ? 16'hc1de : 16'hc0de, 16'(expected / 2)},
                              $sformatf("ser_data %h in place %0d", value, expected));
                        expected = expected + 1;
                        seen = seen + 1;
                    end
                end
                check(seen == 32, "tx_word halves reached ser_data");
            end
        join
        check(!locked, "checker paused while tx_word is sent");
        reg_write(MODE, 32'h0);
    endtask

    task automatic case_idle_wake(input real shift, output real wake_us);
        logic [5:0] codes_before;
        logic [2:0] pre_before;
        logic [3:0] post_before;
        integer waited;
        integer idle_words;
        real started;
        cases_run = cases_run + 1;
        check(trained, "trained before idle");
        codes_before = duty_code;
        pre_before = ffe_pre;
        post_before = ffe_post;
        reg_write(MODE, 32'h8);
        wait_words(4);
        check(pd && !trained && !locked, "idle powers down and drops trained and locked");

        // the clock path drifts while idle, so the flip codes move
        detector.configure(detector.centre + shift, detector.offset, -1);
        idle_words = 0;
        repeat (200) begin
            @(posedge clk_word);
            if (duty_code != codes_before || ffe_pre != pre_before || ffe_post != post_before) idle_words = idle_words + 1;
        end
        check(idle_words == 0, "codes kept through idle");

        reg_write(MODE, 32'h0);
        started = $realtime;
        wait_outcome(4000, waited);
        wake_us = ($realtime - started) / 1000.0;
        check(trained && !cal_fail && !pd, "wake reaches trained");
        check(distance(signed6(duty_code), detector.centre) <= 1,
              $sformatf("duty code %0d after wake within one code of %0.2f", signed6(duty_code), detector.centre));
        check(ffe_pre == pre_before && ffe_post == post_before, "taps restored");
        $display("wake: %0.3f us, duty code %0d before, %0d after", wake_us, signed6(codes_before), signed6(duty_code));
    endtask

    task automatic case_wake_range_end;
        integer waited;
        logic [31:0] flips;
        logic [31:0] status;
        cases_run = cases_run + 1;

        // plain flip at +30 after training
        detector.configure(20.5, -9.0, -1);
        retrain(32'h0);
        wait_outcome(4000, waited);
        reg_read(FLIP, flips);
        check(trained && signed7(flips[6:0]) == 30, $sformatf("trained with a flip code at %0d", signed7(flips[6:0])));

        // the flip moves past the top code while idle
        reg_write(MODE, 32'h8);
        wait_words(10);
        detector.configure(22.0, -9.0, -1);
        reg_write(MODE, 32'h0);
        wait_outcome(4000, waited);
        reg_read(STATUS, status);
        reg_read(FLIP, flips);
        check(cal_fail && !trained, "flip code past the range end at wake raises cal_fail");
        check(status[15:12] == STATE_WAKE_DUTY, $sformatf("failed in wake recheck, step %0d", status[15:12]));
        check(signed7(flips[6:0]) >= 31, $sformatf("flip saturates at the top, read %0d", signed7(flips[6:0])));
    endtask

    task automatic case_stuck_comparator;
        integer waited;
        integer started;
        logic [31:0] status;
        cases_run = cases_run + 1;
        detector.configure(0.0, 0.0, 0);
        retrain(32'h0);
        wait (dut.state == STATE_DUTY);
        started = 0;
        while (!cal_fail && started < DUTY_TIMEOUT + 4) begin
            @(posedge clk_word);
            started = started + 1;
        end
        reg_read(STATUS, status);
        check(cal_fail && status[15:12] == STATE_DUTY,
              $sformatf("comparator that never flips ends in cal_fail in the duty step (%0d words)", started));
        wait_outcome(4000, waited);
        check(!trained, "never trained");
    endtask

    // the detector reads the main tap's predriver, so the line carries 1010 through the whole duty step
    task automatic case_duty_pattern;
        integer words;
        integer other;
        cases_run = cases_run + 1;
        detector.configure(5.3, 2.0, -1);
        retrain(32'h0);
        wait (dut.state == STATE_DUTY);
        // two clk_word cycles through the gearbox's registers
        wait_words(2);
        words = 0;
        other = 0;
        while (dut.state == STATE_DUTY) begin
            @(negedge clk_gear);
            if (dut.state == STATE_DUTY) begin
                words = words + 1;
                if (ser_data != 32'h5555_5555) other = other + 1;
            end
        end
        check(words > 100 && other == 0,
              $sformatf("1010 on ser_data through the duty step: %0d of %0d words differ", other, words));
    endtask

    task automatic case_lock_timeout;
        integer words;
        logic [31:0] status;
        cases_run = cases_run + 1;
        detector.configure(3.0, 2.0, -1);
        receiver.dead = 1'b1;
        retrain(32'h0);
        wait (dut.state == STATE_LOCK);
        words = 0;
        while (!cal_fail && words < LOCK_TIMEOUT + 10) begin
            @(posedge clk_word);
            words = words + 1;
        end
        reg_read(STATUS, status);
        check(cal_fail && status[15:12] == STATE_LOCK, "dead line ends in cal_fail in the lock step");
        check(words >= LOCK_TIMEOUT - 2 && words <= LOCK_TIMEOUT + 2,
              $sformatf("lock time-out after %0d words, limit %0d", words, LOCK_TIMEOUT));
        receiver.dead = 1'b0;
    endtask

    // a scan over post 8 to 12, which the stored pre code of 3 ends at 11
    task automatic case_scan(input integer low, input integer high, input logic expect_clip, input logic [3:0] stored,
                             input integer closed, input logic [3:0] expected_post);
        integer waited;
        integer early;
        integer late;
        logic [31:0] result;
        logic [31:0] taps;
        integer detector_code;
        integer expected;
        cases_run = cases_run + 1;
        detector.configure(-4.0, 3.0, -1);
        receiver.configure_eye(low, high, 11);
        if (closed >= 0) receiver.configure_post(closed, 40, -40);
        store_post(stored);
        reg_write(SCAN_RANGE, 32'h0c08);
        early = receiver.early_seen;
        late = receiver.late_seen;
        retrain(32'h1);
        wait (dut.state == 4'd4);
        detector_code = signed6(dut.duty_stored);
        wait_outcome(40000, waited);
        reg_read(SCAN_RESULT, result);
        reg_read(TAPS, taps);
        check(trained, "scan ends trained");
        check(receiver.early_seen > early && receiver.late_seen > late, "receiver sampled early and late");
        check(rx_phase == 2'd0, "receiver back at the centre");
        if (expect_clip) begin
            check(scan_clipped, "clipped region flagged");
            check(taps[11:8] == expected_post && ffe_post == expected_post,
                  $sformatf("equal cut regions: post %0d chosen with post %0d stored, expected %0d", taps[11:8],
                            stored, expected_post));
            check(signed6(duty_code) == detector_code,
                  $sformatf("detector code %0d kept, output %0d", detector_code, signed6(duty_code)));
        end else begin
            expected = (low + high) >>> 1;
            check(!scan_clipped, "region inside the sweep not flagged");
            check(taps[11:8] == expected_post && ffe_post == expected_post,
                  $sformatf("scan chose post %0d, expected %0d", taps[11:8], expected_post));
            check(signed6(duty_code) == expected, $sformatf("scan centre %0d, expected %0d", signed6(duty_code), expected));
        end
        $display("scan eye %0d to %0d: detector %0d, code %0d, post %0d, region from %0d width %0d, clipped %0d",
                 low, high, detector_code, signed6(duty_code), ffe_post, signed6(result[5:0]), result[14:8], scan_clipped);
    endtask

    // scan, then the detector and the eye drift by the same codes while idle
    task automatic scan_idle_wake(input real centre, input real offset, input integer low, input integer high, input real drift,
                                  input integer expected_scan, input integer expected_wake);
        integer waited;
        logic [31:0] scanned;
        logic [31:0] woken;
        logic [31:0] taps;
        cases_run = cases_run + 1;
        detector.configure(centre, offset, -1);
        receiver.configure_eye(low, high, 11);
        reg_write(SCAN_RANGE, 32'h0c08);
        retrain(32'h1);
        wait_outcome(40000, waited);
        reg_read(SCAN_RESULT, scanned);
        check(trained && signed6(duty_code) == expected_scan && ffe_post == 4'd11,
              $sformatf("scan trained at duty %0d post %0d, expected %0d post 11", signed6(duty_code), ffe_post,
                        expected_scan));

        reg_write(MODE, 32'h9);
        wait_words(10);
        detector.configure(centre + drift, offset, -1);
        receiver.configure_eye(low + integer'(drift), high + integer'(drift), 11);
        reg_write(MODE, 32'h1);
        wait_outcome(4000, waited);
        reg_read(SCAN_RESULT, woken);
        reg_read(TAPS, taps);
        check(trained && !cal_fail, $sformatf("wake after the scan reaches trained in %0d words", waited));
        check(signed6(duty_code) == expected_wake,
              $sformatf("duty %0d after wake, expected %0d (the scan's offset on the moved midpoint)",
                        signed6(duty_code), expected_wake));
        check(taps[11:8] == 4'd11 && ffe_post == 4'd11, "the scan's post kept through the wake");
        check(woken == scanned, "scan result unchanged by the wake");
        $display("scan and wake: detector %0.1f, eye %0d to %0d, drift %0.1f: duty %0d, then %0d after wake",
                 centre, low, high, drift, expected_scan, signed6(duty_code));
    endtask

    task automatic case_scan_wake;
        // detector midpoint -4 and scan centre -1, then both up two codes
        scan_idle_wake(-4.0, 3.0, -5, 3, 2.0, -1, 1);
        // region cut at the top of the range: scan code 29 for midpoint 26, then 30 + 3 held at +31
        scan_idle_wake(25.5, 0.0, 27, 40, 4.0, 29, 31);
    endtask

    task automatic case_slip;
        integer waited;
        integer words;
        logic [31:0] status;
        logic [31:0] count;
        logic [31:0] result;
        logic        left_ready;
        cases_run = cases_run + 1;

        // trained, then one bit late for good. The slip reaches the checker's
        // count four words later, and lock drops after four words counted.
        detector.configure(3.0, 2.0, -1);
        receiver.configure_eye(-32, 31, 10);
        retrain(32'h0);
        wait_outcome(4000, waited);
        reg_write(CONTROL, 32'h2);
        wait_words(8);
        reg_read(STATUS, status);
        check(trained && locked && !status[STATUS_LOCK_LOST], "trained and locked, no loss of lock flagged");
        receiver.slip();
        words = 0;
        while (locked && words < 20) begin
            @(posedge clk_word);
            words = words + 1;
        end
        check(!locked && words <= 10, $sformatf("lock dropped %0d words after the slip", words));
        left_ready = 1'b0;
        repeat (1000) begin
            @(posedge clk_word);
            if (dut.state != STATE_READY) left_ready = 1'b1;
        end
        reg_read(STATUS, status);
        reg_read(ERRORS, count);
        check(left_ready && trained && locked && dut.state == STATE_READY,
              "READY left for the lock step and reached again");
        check(status[STATUS_LOCK_LOST], "loss of lock flagged");
        check(count > 0 && count <= 6 * 64, $sformatf("%0d bit errors counted across the slip", count));
        reg_write(CONTROL, 32'h2);
        reg_read(STATUS, status);
        check(!status[STATUS_LOCK_LOST], "clear drops the flag");
        $display("slip when trained: lock dropped after %0d words, %0d bit errors counted", words, count);

        // a slip at the first point of a scan fails that point only
        detector.configure(-4.0, 3.0, -1);
        receiver.configure_eye(-5, 3, 11);
        reg_write(SCAN_RANGE, 32'h0c08);
        retrain(32'h1);
        wait (dut.state == STATE_SCAN);
        wait_words(40);
        receiver.slip();
        wait_outcome(60000, waited);
        reg_read(SCAN_RESULT, result);
        reg_read(STATUS, status);
        check(trained && status[STATUS_LOCK_LOST], "scan with a slip ends trained, loss of lock flagged");
        check(signed6(duty_code) == -1 && ffe_post == 4'd11 && signed6(result[5:0]) == -5 && result[14:8] == 7'd9,
              $sformatf("scan with a slip: duty %0d post %0d, region from %0d width %0d", signed6(duty_code),
                        ffe_post, signed6(result[5:0]), result[14:8]));
    endtask

    // the eye from low to high at post best, and at post own from own_low to own_high
    task automatic scan_region(input integer low, input integer high, input integer best, input integer own,
                               input integer own_low, input integer own_high, input logic [3:0] stored,
                               input logic expect_clip, input integer expected_code, input integer expected_post,
                               input integer expected_start, input integer expected_width);
        integer waited;
        logic [31:0] result;
        detector.configure(-4.0, 3.0, -1);
        receiver.configure_eye(low, high, best);
        if (own >= 0) receiver.configure_post(own, own_low, own_high);
        store_post(stored);
        reg_write(SCAN_RANGE, 32'h0c08);
        retrain(32'h1);
        wait_outcome(40000, waited);
        reg_read(SCAN_RESULT, result);
        check(trained && scan_clipped == expect_clip, $sformatf("eye %0d to %0d: trained, clipped %0d", low, high,
                                                                scan_clipped));
        check(signed6(duty_code) == expected_code && ffe_post == expected_post,
              $sformatf("eye %0d to %0d: duty %0d post %0d, expected %0d post %0d", low, high, signed6(duty_code),
                        ffe_post, expected_code, expected_post));
        check(signed6(result[5:0]) == expected_start && result[14:8] == expected_width,
              $sformatf("eye %0d to %0d: region from %0d width %0d", low, high, signed6(result[5:0]),
                        result[14:8]));
        check(!receiver.eye_error(2'd1, duty_code, ffe_post) && !receiver.eye_error(2'd2, duty_code, ffe_post),
              "the code set is error-free early and late");
    endtask

    task automatic case_scan_outside;
        cases_run = cases_run + 1;
        // cut at the sweep's low end with the detector's -4 above it: centre of -12 to -7
        scan_region(-20, -7, 11, -1, 0, 0, 4'd10, 1'b1, -10, 11, -12, 6);
        // the 10 codes cut at post 11 rank ahead of the 7 bounded at post 9, and keep the detector's -4
        scan_region(-13, -3, 11, -1, 0, 0, 4'd10, 1'b1, -4, 11, -12, 10);
        // 7 bounded codes at post 11 rank ahead of 7 cut ones at post 10, the stored post
        scan_region(-14, -6, 10, 11, -3, 3, 4'd10, 1'b0, 0, 11, -3, 7);
    endtask


    // modes

    function automatic logic [31:0] mode_word(input integer rate, input integer pattern);
        return (32'(rate) << RATE_SHIFT) | (32'(pattern) << PATTERN_SHIFT);
    endfunction

    function automatic integer pattern_order(input integer pattern);
        return (pattern == 1) ? 15 : ((pattern == 2) ? 31 : 7);
    endfunction

    function automatic integer pattern_tap(input integer pattern);
        return (pattern == 1) ? 14 : ((pattern == 2) ? 28 : 6);
    endfunction

    logic   line_data [0:8191];
    integer line_count;

    // ser_data on consecutive clk_gear edges: each line bit repeated 2^rate times, and the data bits, inverted
    // if asked, following the pattern's recurrence
    task automatic line_check(input integer rate, input integer pattern, input logic inverted, input integer words,
                              output integer unrepeated, output integer wrong);
        logic [31:0] value;
        integer repeats;
        integer order;
        integer tap;
        repeats = 1 << rate;
        order = pattern_order(pattern);
        tap = pattern_tap(pattern);
        unrepeated = 0;
        wrong = 0;
        line_count = 0;
        repeat (words) begin
            @(negedge clk_gear);
            value = inverted ? ~ser_data : ser_data;
            for (int i = 0; i < 32; i += repeats) begin
                for (int m = 1; m < repeats; m++) begin
                    if (value[i + m] != value[i]) unrepeated = unrepeated + 1;
                end
                line_data[line_count] = value[i];
                line_count = line_count + 1;
            end
        end
        for (int n = order; n < line_count; n++) begin
            if (line_data[n] != (line_data[n - order] ^ line_data[n - tap])) wrong = wrong + 1;
        end
    endtask

    task automatic train_mode(input logic [31:0] mode, output integer waited);
        detector.configure(3.0, 2.0, -1);
        receiver.configure_eye(-32, 31, 10);
        retrain(mode);
        wait_outcome(4000, waited);
    endtask

    // one bit in each repeat is checked, so a flip of the bit beside it is not counted
    task automatic count_injected(input integer rate, input string what);
        logic [31:0] count;
        logic [63:0] checked;
        logic [63:0] beside;
        checked = 64'h1 | (64'h1 << (1 << rate) * 5);
        beside = (rate == 0) ? 64'h0 : (64'h2 | (64'h2 << (1 << rate) * 9));
        reg_write(CONTROL, 32'h2);
        wait_words(4);
        @(negedge clk_word);
        receiver.inject(3, checked | beside);
        wait_words(20);
        reg_read(ERRORS, count);
        check(count == 6 && locked, $sformatf("%s: 6 injected errors on checked bits counted as %0d", what, count));
    endtask

    task automatic case_rate(input integer rate);
        integer waited;
        integer unrepeated;
        integer wrong;
        logic [31:0] mode;
        cases_run = cases_run + 1;
        train_mode(mode_word(rate, 0), waited);
        reg_read(MODE, mode);
        check(trained && locked && mode[5:4] == 2'(rate), $sformatf("rate %0d: trained and locked in %0d words, MODE %h",
                                                                     rate, waited, mode));
        line_check(rate, 0, 1'b0, 128, unrepeated, wrong);
        check(unrepeated == 0 && wrong == 0,
              $sformatf("rate %0d: line bits each %0d times, %0d unrepeated, %0d data bits off PRBS7", rate,
                        1 << rate, unrepeated, wrong));
        count_injected(rate, $sformatf("rate %0d", rate));
        $display("rate %0d: trained after %0d words, %0d line bits checked", rate, waited, 128 * 32);
    endtask

    task automatic case_pattern(input integer pattern, input integer rate);
        integer waited;
        integer unrepeated;
        integer wrong;
        integer words;
        logic [31:0] status;
        logic [31:0] count;
        cases_run = cases_run + 1;
        train_mode(mode_word(rate, pattern), waited);
        check(trained && locked, $sformatf("PRBS%0d at rate %0d: trained in %0d words", pattern_order(pattern), rate,
                                           waited));
        line_check(rate, pattern, 1'b0, 256, unrepeated, wrong);
        check(unrepeated == 0 && wrong == 0,
              $sformatf("PRBS%0d at rate %0d: %0d unrepeated, %0d data bits off x^%0d + x^%0d + 1",
                        pattern_order(pattern), rate, unrepeated, wrong, pattern_order(pattern), pattern_tap(pattern)));
        count_injected(rate, $sformatf("PRBS%0d at rate %0d", pattern_order(pattern), rate));

        // a slip of one data bit drops lock, and the lock step finds it again
        reg_write(CONTROL, 32'h2);
        repeat (1 << rate) receiver.slip();
        words = 0;
        while (locked && words < 40) begin
            @(posedge clk_word);
            words = words + 1;
        end
        check(!locked && words <= 14, $sformatf("PRBS%0d at rate %0d: lock dropped %0d words after a slip",
                                               pattern_order(pattern), rate, words));
        wait_words(400);
        reg_read(STATUS, status);
        reg_read(ERRORS, count);
        check(trained && locked && dut.state == STATE_READY && status[STATUS_LOCK_LOST] && count > 0,
              $sformatf("PRBS%0d at rate %0d: READY and locked again, lock_lost set, %0d errors",
                        pattern_order(pattern), rate, count));
        $display("PRBS%0d at rate %0d: trained after %0d words, lock dropped %0d words after a slip, %0d errors",
                 pattern_order(pattern), rate, waited, words, count);
    endtask

    task automatic case_polarity;
        integer waited;
        integer unrepeated;
        integer wrong;
        integer words;
        integer other;
        logic [31:0] status;
        cases_run = cases_run + 1;

        // both sides inverted: the 1010 of the duty step stays as it is
        detector.configure(3.0, 2.0, -1);
        receiver.configure_eye(-32, 31, 10);
        retrain(INVERT_LINE | INVERT_CHECK);
        wait (dut.state == STATE_DUTY);
        wait_words(2);
        words = 0;
        other = 0;
        repeat (50) begin
            @(negedge clk_gear);
            words = words + 1;
            if (ser_data != 32'h5555_5555) other = other + 1;
        end
        check(other == 0, $sformatf("inverted line: 1010 in the duty step, %0d of %0d words differ", other, words));
        wait_outcome(4000, waited);
        check(trained && locked, $sformatf("line and checker inverted: trained in %0d words", waited));
        line_check(0, 0, 1'b1, 64, unrepeated, wrong);
        check(wrong == 0, $sformatf("inverted line: %0d bits off inverted PRBS7", wrong));
        line_check(0, 0, 1'b0, 64, unrepeated, wrong);
        check(wrong > 100, $sformatf("inverted line: %0d bits off PRBS7 as sent", wrong));

        // one side alone never locks
        train_mode(INVERT_LINE, waited);
        reg_read(STATUS, status);
        check(cal_fail && !trained && status[15:12] == STATE_LOCK, "line inverted alone: cal_fail in the lock step");
        train_mode(INVERT_CHECK, waited);
        reg_read(STATUS, status);
        check(cal_fail && !trained && status[15:12] == STATE_LOCK, "checker inverted alone: cal_fail in the lock step");
        reg_write(MODE, 32'h0);
    endtask

    task automatic case_swing;
        logic [31:0] value;
        logic [31:0] status;
        cases_run = cases_run + 1;
        reg_read(SWING, value);
        check(value == 32'd1 && swing_code == 2'd1, $sformatf("swing %0d stored and %0d at the output after reset",
                                                               value, swing_code));
        for (int code = 0; code < 4; code++) begin
            reg_write(SWING, 32'(code));
            @(negedge clk_word);
            check(swing_code == 2'(code), $sformatf("swing %0d at the output one word after the write, read %0d",
                                                     code, swing_code));
            reg_read(SWING, value);
            reg_read(STATUS, status);
            check(value == 32'(code) && !status[STATUS_BAD_CODE], $sformatf("swing %0d stored, read %0d", code, value));
        end
        for (int code = 4; code < 8; code++) begin
            reg_write(SWING, 32'(code));
            reg_read(SWING, value);
            reg_read(STATUS, status);
            check(value == 32'd3 && swing_code == 2'd3 && status[STATUS_BAD_CODE],
                  $sformatf("swing %0d ignored and flagged: stored %0d, output %0d", code, value, swing_code));
        end
        reg_write(CONTROL, 32'h2);
        reg_write(SWING, 32'd1);
        reg_read(STATUS, status);
        check(!status[STATUS_BAD_CODE] && swing_code == 2'd1, "clear drops the flag, swing back at 1");
    endtask

    task automatic case_bad_mode;
        logic [31:0] kept;
        logic [31:0] value;
        logic [31:0] status;
        integer waited;
        cases_run = cases_run + 1;
        reg_write(CONTROL, 32'h2);
        reg_read(MODE, kept);
        reg_write(MODE, mode_word(3, 0) | 32'h8);
        reg_read(MODE, value);
        reg_read(STATUS, status);
        check(value == kept && status[STATUS_BAD_CODE] && !status[5] && !pd,
              $sformatf("rate 3 ignored and flagged: MODE %h, was %h", value, kept));
        reg_write(CONTROL, 32'h2);
        reg_write(MODE, mode_word(1, 3));
        reg_read(MODE, value);
        reg_read(STATUS, status);
        check(value == kept && status[STATUS_BAD_CODE], $sformatf("pattern 3 ignored and flagged: MODE %h", value));
        reg_write(CONTROL, 32'h2);

        // a new rate in the duty step and a new pattern in the lock step each restart training
        detector.configure(3.0, 2.0, -1);
        receiver.configure_eye(-32, 31, 10);
        retrain(32'h0);
        wait (dut.state == STATE_DUTY);
        wait_words(50);
        reg_write(MODE, mode_word(1, 0));
        @(negedge clk_word);
        check(dut.state == STATE_RESET, $sformatf("new rate in the duty step: back to reset, step %0d", dut.state));
        wait (dut.state == STATE_LOCK);
        wait_words(20);
        reg_write(MODE, mode_word(1, 2));
        @(negedge clk_word);
        check(dut.state == STATE_RESET, $sformatf("new pattern in the lock step: back to reset, step %0d", dut.state));
        wait_outcome(4000, waited);
        check(trained && locked && !cal_fail, $sformatf("PRBS31 at rate 1 after the restarts: trained in %0d words",
                                                        waited));

        // once trained a new pattern goes back to the lock step
        reg_write(MODE, mode_word(0, 1));
        @(negedge clk_word);
        check(dut.state == STATE_LOCK, $sformatf("new pattern when trained: lock step, step %0d", dut.state));
        wait_outcome(400, waited);
        check(trained && locked, $sformatf("PRBS15 when trained: READY again in %0d words", waited));
        reg_write(MODE, 32'h0);
        @(negedge clk_word);
        check(dut.state == STATE_LOCK && !trained, "PRBS7 back at full rate: lock step");
        wait_outcome(400, waited);
        check(trained && locked, $sformatf("PRBS7 back at full rate: READY again in %0d words", waited));
    endtask

    real wake_us;

    initial begin
        #1;
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;

        case_prbs_order();
        case_swing();
        case_clamp();
        case_tap_units();
        case_unknown_address();
        case_training(5.3, 8.6);
        case_training(5.3, -8.6);
        case_error_count();
        case_gearbox();
        case_idle_wake(6.0, wake_us);
        case_wake_range_end();
        case_stuck_comparator();
        case_duty_pattern();
        case_lock_timeout();
        case_scan(-5, 3, 1'b0, 4'd10, -1, 4'd11);
        // equal cut regions at every post: the one nearest the stored post, and the lower of two as near
        case_scan(-20, 15, 1'b1, 4'd9, -1, 4'd9);
        case_scan(-20, 15, 1'b1, 4'd10, 10, 4'd9);
        case_scan_wake();
        case_scan_outside();
        case_slip();
        case_rate(1);
        case_rate(2);
        case_pattern(1, 0);
        case_pattern(2, 0);
        case_pattern(2, 2);
        case_pattern(1, 1);
        case_polarity();
        case_bad_mode();

        $display("early_strobes = %0d", detector.early_strobes);
        $display("wake_us = %0.3f", wake_us);
        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5_000_000;
        $display("FAIL bench time limit");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
