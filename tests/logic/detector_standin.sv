`timescale 1ns / 1ps

module detector_standin #(
    parameter real SETTLE_NS = 150.0
) (
    input  logic [5:0] duty_code,
    input  logic       dcc_chop,
    input  logic       dcc_strobe,
    output logic       dcc_dec
);

    real    centre = 0.0;
    real    offset = 0.0;
    integer stuck = -1;
    integer early_strobes = 0;
    integer strobes = 0;

    real    last_change = -1.0e9;
    integer held_code = 0;
    logic   held_chop = 1'b0;
    integer now_code = 0;
    logic   now_chop = 1'b0;

    task automatic configure(input real centre_code, input real offset_code, input integer stuck_level);
        centre = centre_code;
        offset = offset_code;
        stuck = stuck_level;
    endtask

    function automatic integer signed_code(input logic [5:0] code);
        return code[5] ? integer'(code) - 64 : integer'(code);
    endfunction

    function automatic logic decide(input integer code, input logic chop);
        real error;
        error = real'(code) - centre;
        if (stuck >= 0) return stuck[0];
        return ((chop ? -error : error) + offset) > 0.0;
    endfunction

    // the averaged error in code steps is (duty_code - centre), the chopper
    // reverses it ahead of the comparator, and the comparator adds offset. A
    // strobe within SETTLE_NS of a code or polarity change decides on the
    // values from before the change, as the RC average would, and is counted.
    initial dcc_dec = 1'b0;

    always @(duty_code or dcc_chop) begin
        if ($realtime - last_change >= SETTLE_NS) begin
            held_code = now_code;
            held_chop = now_chop;
        end
        now_code = signed_code(duty_code);
        now_chop = dcc_chop;
        last_change = $realtime;
    end

    always @(posedge dcc_strobe) begin
        strobes = strobes + 1;
        if ($realtime - last_change < SETTLE_NS) begin
            early_strobes = early_strobes + 1;
            dcc_dec <= decide(held_code, held_chop);
        end else begin
            dcc_dec <= decide(now_code, now_chop);
        end
    end

    always @(negedge dcc_strobe) dcc_dec <= #1 1'b0;

endmodule
