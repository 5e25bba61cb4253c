module lane_seq #(
    parameter int TIMER_BITS = 20,
    parameter int RESET_WAIT = 16,
    parameter int BIAS_WAIT = 313,
    parameter int DUTY_TIMEOUT = 375,
    parameter int LOCK_TIMEOUT = 141,
    parameter int SCAN_TIMEOUT = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       retrain,
    input  logic       mode_change,
    input  logic       mode_scan,
    input  logic       mode_duty_manual,
    input  logic       mode_idle,
    input  logic       duty_done,
    input  logic       duty_range_end,
    input  logic       scan_done,
    input  logic       scan_fail,
    input  logic       locked,
    input  logic       lock_lost,
    output logic [3:0] state,
    output logic [3:0] fail_state,
    output logic       duty_start,
    output logic       scan_start,
    output logic       check_run,
    output logic       pd,
    output logic       trained,
    output logic       cal_fail
);

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] DUTY      = 4'd2;
    localparam logic [3:0] SCAN_LOCK = 4'd3;
    localparam logic [3:0] SCAN      = 4'd4;
    localparam logic [3:0] LOCK      = 4'd5;
    localparam logic [3:0] READY     = 4'd6;
    localparam logic [3:0] IDLE      = 4'd7;
    localparam logic [3:0] WAKE_BIAS = 4'd8;
    localparam logic [3:0] WAKE_DUTY = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;

    logic [TIMER_BITS-1:0] count;
    logic [3:0]            next_state;

    function automatic logic reached(input logic [TIMER_BITS-1:0] value, input int limit);
        return value >= TIMER_BITS'(limit - 1);
    endfunction

    // the checker is restarted on entry to a lock step and keeps the old
    // locked flag for two cycles, so the flag is read from the third.
    logic lock_seen;
    assign lock_seen = locked && count >= TIMER_BITS'(2);

    always_comb begin
        next_state = state;
        case (state)
            RESET: if (reached(count, RESET_WAIT)) next_state = BIAS;

            BIAS: begin
                if (reached(count, BIAS_WAIT)) begin
                    if (!mode_duty_manual) next_state = DUTY;
                    else if (mode_scan) next_state = SCAN_LOCK;
                    else next_state = LOCK;
                end
            end

            DUTY: begin
                if (duty_done) begin
                    if (duty_range_end) next_state = FAIL;
                    else if (mode_scan) next_state = SCAN_LOCK;
                    else next_state = LOCK;
                end else if (reached(count, DUTY_TIMEOUT)) begin
                    next_state = FAIL;
                end
            end

            SCAN_LOCK: begin
                if (lock_seen) next_state = SCAN;
                else if (reached(count, LOCK_TIMEOUT)) next_state = FAIL;
            end

            SCAN: begin
                if (scan_done) next_state = scan_fail ? FAIL : LOCK;
                else if (reached(count, SCAN_TIMEOUT)) next_state = FAIL;
            end

            LOCK: begin
                if (lock_seen) next_state = READY;
                else if (reached(count, LOCK_TIMEOUT)) next_state = FAIL;
            end

            READY: begin
                if (mode_idle) next_state = IDLE;
                else if (lock_lost) next_state = LOCK;
            end

            IDLE: if (!mode_idle) next_state = WAKE_BIAS;

            WAKE_BIAS: begin
                if (reached(count, BIAS_WAIT)) next_state = mode_duty_manual ? LOCK : WAKE_DUTY;
            end

            WAKE_DUTY: begin
                if (duty_done) next_state = duty_range_end ? FAIL : LOCK;
                else if (reached(count, DUTY_TIMEOUT)) next_state = FAIL;
            end

            FAIL: next_state = FAIL;

            default: next_state = FAIL;
        endcase

        // a new rate or pattern restarts training from reset, and once trained
        // it sends the lane back to the lock step with the checker restarted
        if (mode_change) begin
            if (state == READY && next_state == READY) next_state = LOCK;
            else if (state != RESET && state != READY && state != IDLE && state != FAIL) next_state = RESET;
        end

        if (retrain) next_state = RESET;
    end

    logic entering;
    assign entering = next_state != state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            fail_state <= RESET;
            count <= '0;
            duty_start <= 1'b0;
            scan_start <= 1'b0;
            check_run <= 1'b0;
            pd <= 1'b1;
            trained <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= next_state;

            if (entering || retrain) begin
                count <= '0;
            end else if (!(&count)) begin
                count <= count + 1'b1;
            end

            if (next_state == FAIL && state != FAIL) begin
                fail_state <= state;
            end else if (next_state == RESET) begin
                fail_state <= RESET;
            end

            duty_start <= entering && (next_state == DUTY || next_state == WAKE_DUTY);
            scan_start <= entering && next_state == SCAN;

            // one cycle low on entry to a lock step restarts the checker. After a
            // loss of lock in READY the checker is already searching, and its error
            // count is kept.
            check_run <= (next_state == SCAN_LOCK || next_state == SCAN
                          || next_state == LOCK || next_state == READY)
                         && !(entering && (next_state == SCAN_LOCK || next_state == LOCK)
                              && (state != READY || mode_change));

            pd <= next_state == RESET || next_state == IDLE;
            trained <= next_state == READY;
            cal_fail <= next_state == FAIL;
        end
    end

endmodule
