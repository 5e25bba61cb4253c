module lane_scan #(
    parameter int SETTLE = 24,
    parameter int WORDS = 32,
    parameter int SPAN = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       clear,
    input  logic [5:0] detector_code,
    input  logic [2:0] tap_pre,
    input  logic [3:0] post_stored,
    input  logic [3:0] post_first,
    input  logic [3:0] post_last,
    input  logic [6:0] word_errors,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       clipped,
    output logic [5:0] code,
    output logic [3:0] post,
    output logic [1:0] rx_phase,
    output logic [5:0] region_start,
    output logic [6:0] region_width,
    output logic [3:0] region_post
);

    localparam logic [1:0] CENTRE = 2'd0;
    localparam logic [1:0] EARLY  = 2'd1;
    localparam logic [1:0] LATE   = 2'd2;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SETTLING = 3'd1;
    localparam logic [2:0] COUNTING = 3'd2;
    localparam logic [2:0] FINISH   = 3'd3;
    localparam logic [2:0] DONE     = 3'd4;

    localparam int COUNT_BITS = $clog2((SETTLE > WORDS ? SETTLE : WORDS) + 1);

    logic [2:0]            phase;
    logic [COUNT_BITS-1:0] count;
    logic                  any_error;
    logic                  early_error;
    logic [3:0]            post_end;
    logic signed [6:0]     low_code;
    logic signed [6:0]     high_code;
    logic signed [6:0]     code_wide;
    logic [6:0]            run_width;
    logic signed [6:0]     run_start;
    logic                  best_clipped;

    // sweep limits, saturated at the code range ends
    logic signed [7:0] detector_wide;
    logic signed [7:0] sweep_low;
    logic signed [7:0] sweep_high;
    logic [4:0]        post_room;

    assign detector_wide = {{2{detector_code[5]}}, detector_code};
    assign sweep_low = (detector_wide - 8'(SPAN) < -8'sd32) ? -8'sd32 : detector_wide - 8'(SPAN);
    assign sweep_high = (detector_wide + 8'(SPAN) > 8'sd31) ? 8'sd31 : detector_wide + 8'(SPAN);
    assign post_room = 5'd14 - {2'b00, tap_pre};
    assign code_wide = {code[5], code};

    // a point is good when both the early and the late window are error-free
    logic              window_error;
    logic              point_good;
    logic [6:0]        grown_width;
    logic signed [6:0] grown_start;

    assign window_error = any_error || word_errors != '0;
    assign point_good = !early_error && !window_error;
    assign grown_width = run_width + 7'd1;
    assign grown_start = (run_width == '0) ? code_wide : run_start;

    // centre of the widest region
    logic signed [6:0] region_low;
    logic [6:0]        half_width;
    logic signed [6:0] centre;

    assign region_low = {region_start[5], region_start};
    assign half_width = (region_width - 7'd1) >> 1;
    assign centre = region_low + half_width;

    logic unused_sign_bits;
    assign unused_sign_bits = &{1'b0, sweep_low[7], sweep_high[7], centre[6]};

    assign busy = phase != IDLE;
    assign done = phase == DONE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= '0;
            any_error <= 1'b0;
            early_error <= 1'b0;
            post_end <= '0;
            low_code <= '0;
            high_code <= '0;
            run_width <= '0;
            run_start <= '0;
            best_clipped <= 1'b0;
            fail <= 1'b0;
            clipped <= 1'b0;
            code <= '0;
            post <= '0;
            rx_phase <= CENTRE;
            region_start <= '0;
            region_width <= '0;
            region_post <= '0;
        end else if (cancel) begin
            phase <= IDLE;
            rx_phase <= CENTRE;
            if (clear) begin
                fail <= 1'b0;
                clipped <= 1'b0;
                region_start <= '0;
                region_width <= '0;
                region_post <= '0;
            end
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        low_code <= sweep_low[6:0];
                        high_code <= sweep_high[6:0];
                        code <= sweep_low[5:0];
                        post_end <= ({1'b0, post_last} > post_room) ? post_room[3:0] : post_last;
                        post <= post_first;
                        rx_phase <= EARLY;
                        count <= '0;
                        any_error <= 1'b0;
                        run_width <= '0;
                        best_clipped <= 1'b0;
                        fail <= 1'b0;
                        clipped <= 1'b0;
                        region_start <= '0;
                        region_width <= '0;
                        region_post <= '0;
                        phase <= ({1'b0, post_first} > post_room || post_first > post_last)
                                 ? FINISH : SETTLING;
                    end
                end

                // settle after every post, code or sampling-phase change
                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE - 1)) begin
                        count <= '0;
                        any_error <= 1'b0;
                        phase <= COUNTING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                COUNTING: begin
                    if (count != COUNT_BITS'(WORDS - 1)) begin
                        any_error <= window_error;
                        count <= count + 1'b1;
                    end else begin
                        count <= '0;
                        any_error <= 1'b0;
                        phase <= SETTLING;
                        if (rx_phase == EARLY) begin
                            early_error <= window_error;
                            rx_phase <= LATE;
                        end else begin
                            rx_phase <= EARLY;

                            if (point_good) begin
                                run_width <= grown_width;
                                run_start <= grown_start;
                                if (grown_width > region_width) begin
                                    region_width <= grown_width;
                                    region_start <= grown_start[5:0];
                                    region_post <= post;
                                    best_clipped <= grown_start == low_code || code_wide == high_code;
                                end
                            end else begin
                                run_width <= '0;
                            end

                            if (code_wide != high_code) begin
                                code <= code + 6'd1;
                            end else begin
                                code <= low_code[5:0];
                                run_width <= '0;
                                if (post == post_end) begin
                                    phase <= FINISH;
                                end else begin
                                    post <= post + 4'd1;
                                end
                            end
                        end
                    end
                end

                // keep the detector's code unless both region edges lie inside the sweep
                FINISH: begin
                    rx_phase <= CENTRE;
                    fail <= region_width == '0;
                    clipped <= region_width != '0 && best_clipped;
                    code <= (region_width == '0 || best_clipped) ? detector_code : centre[5:0];
                    post <= (region_width == '0) ? post_stored : region_post;
                    phase <= DONE;
                end

                DONE: phase <= IDLE;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
