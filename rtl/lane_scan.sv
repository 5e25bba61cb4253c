module lane_scan #(
    parameter int SETTLE = 24,
    parameter int WORDS = 32,
    parameter int SPAN = 8,
    parameter int RELOCK = 141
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
    input  logic       locked,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       clipped,
    output logic [5:0] code,
    output logic [3:0] post,
    output logic [1:0] rx_phase,
    output logic [6:0] offset,
    output logic [5:0] region_start,
    output logic [6:0] region_width,
    output logic [3:0] region_post
);

    localparam logic [1:0] CENTRE = 2'd0;
    localparam logic [1:0] EARLY  = 2'd1;
    localparam logic [1:0] LATE   = 2'd2;

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] SETTLING  = 3'd1;
    localparam logic [2:0] RELOCKING = 3'd2;
    localparam logic [2:0] COUNTING  = 3'd3;
    localparam logic [2:0] JUDGE     = 3'd4;
    localparam logic [2:0] FINISH    = 3'd5;
    localparam logic [2:0] DONE      = 3'd6;

    localparam int LONGEST = (SETTLE > WORDS) ? ((SETTLE > RELOCK) ? SETTLE : RELOCK)
                                              : ((WORDS > RELOCK) ? WORDS : RELOCK);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    logic [2:0]            phase;
    logic [COUNT_BITS-1:0] count;
    logic                  point_error;
    logic [3:0]            post_end;
    logic signed [6:0]     detector_held;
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

    // A run of good points ends at a failing point or at the sweep's high end,
    // and only then is it known whether the sweep cut it. The wider region
    // ranks first, since a cut region is at least as wide as measured. At
    // equal widths a bounded region ranks ahead of a cut one, and of equal
    // cut regions the one nearest the stored post. Posts are swept upwards and
    // a tie keeps the earlier region, so the lower post wins what is left.
    logic [6:0]        grown_width;
    logic signed [6:0] grown_start;
    logic              run_ends;
    logic signed [6:0] ended_start;
    logic [6:0]        ended_width;
    logic              ended_cut;
    logic [3:0]        ended_distance;
    logic [3:0]        best_distance;
    logic              ended_nearer;
    logic              ended_better;

    assign grown_width = run_width + 7'd1;
    assign grown_start = (run_width == '0) ? code_wide : run_start;
    assign run_ends = point_error ? run_width != '0 : code_wide == high_code;
    assign ended_start = point_error ? run_start : grown_start;
    assign ended_width = point_error ? run_width : grown_width;
    assign ended_cut = !point_error || run_start == low_code;
    assign ended_distance = (post > post_stored) ? post - post_stored : post_stored - post;
    assign best_distance = (region_post > post_stored) ? region_post - post_stored : post_stored - region_post;
    assign ended_nearer = best_clipped && (!ended_cut || ended_distance < best_distance);
    assign ended_better = region_width == '0 || ended_width > region_width
                          || (ended_width == region_width && ended_nearer);

    // code chosen in the best region: its centre if the sweep bounds it, else
    // the detector's code if it lies inside, else the centre of what was swept
    logic signed [6:0] region_low;
    logic signed [6:0] region_high;
    logic [6:0]        half_width;
    logic signed [6:0] centre;
    logic              detector_inside;
    logic signed [6:0] chosen;

    assign region_low = {region_start[5], region_start};
    assign region_high = region_low + region_width - 7'd1;
    assign half_width = (region_width - 7'd1) >> 1;
    assign centre = region_low + half_width;
    assign detector_inside = detector_held >= region_low && detector_held <= region_high;
    assign chosen = (region_width == '0 || (best_clipped && detector_inside)) ? detector_held : centre;

    logic unused_sign_bits;
    assign unused_sign_bits = &{1'b0, sweep_low[7], sweep_high[7], chosen[6], ended_start[6]};

    assign busy = phase != IDLE;
    assign done = phase == DONE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= '0;
            point_error <= 1'b0;
            post_end <= '0;
            detector_held <= '0;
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
            offset <= '0;
            region_start <= '0;
            region_width <= '0;
            region_post <= '0;
        end else if (cancel) begin
            phase <= IDLE;
            rx_phase <= CENTRE;
            if (clear) begin
                fail <= 1'b0;
                clipped <= 1'b0;
                offset <= '0;
                region_start <= '0;
                region_width <= '0;
                region_post <= '0;
            end
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        detector_held <= detector_wide[6:0];
                        low_code <= sweep_low[6:0];
                        high_code <= sweep_high[6:0];
                        code <= sweep_low[5:0];
                        post_end <= ({1'b0, post_last} > post_room) ? post_room[3:0] : post_last;
                        post <= post_first;
                        rx_phase <= EARLY;
                        count <= '0;
                        point_error <= 1'b0;
                        run_width <= '0;
                        best_clipped <= 1'b0;
                        fail <= 1'b0;
                        clipped <= 1'b0;
                        offset <= '0;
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
                        phase <= locked ? COUNTING : RELOCKING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // the checker searches again after a lost lock, and the point
                // fails if it finds no lock in time
                RELOCKING: begin
                    if (locked) begin
                        count <= '0;
                        phase <= COUNTING;
                    end else if (count == COUNT_BITS'(RELOCK - 1)) begin
                        count <= '0;
                        point_error <= 1'b1;
                        phase <= JUDGE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // a point at which the checker loses lock fails with it
                COUNTING: begin
                    if (word_errors != '0 || !locked) begin
                        point_error <= 1'b1;
                    end
                    if (count != COUNT_BITS'(WORDS - 1)) begin
                        count <= count + 1'b1;
                    end else begin
                        count <= '0;
                        if (rx_phase == EARLY) begin
                            rx_phase <= LATE;
                            phase <= SETTLING;
                        end else begin
                            phase <= JUDGE;
                        end
                    end
                end

                // the point's errors, early and late, are all in point_error by now
                JUDGE: begin
                    if (point_error) begin
                        run_width <= '0;
                    end else begin
                        run_width <= grown_width;
                        run_start <= grown_start;
                    end

                    if (run_ends && ended_better) begin
                        region_width <= ended_width;
                        region_start <= ended_start[5:0];
                        region_post <= post;
                        best_clipped <= ended_cut;
                    end

                    point_error <= 1'b0;
                    rx_phase <= EARLY;
                    phase <= SETTLING;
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

                FINISH: begin
                    rx_phase <= CENTRE;
                    fail <= region_width == '0;
                    clipped <= region_width != '0 && best_clipped;
                    code <= chosen[5:0];
                    offset <= chosen - detector_held;
                    post <= (region_width == '0) ? post_stored : region_post;
                    phase <= DONE;
                end

                DONE: phase <= IDLE;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
