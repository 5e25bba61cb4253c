module lane_tap_units (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  pre,
    input  logic [3:0]  post,
    output logic [6:0]  pre_units,
    output logic [14:0] post_units
);

    // unit k is on when the code exceeds k
    logic [6:0]  pre_next;
    logic [14:0] post_next;

    always_comb begin
        for (int k = 0; k < 7; k++) begin
            pre_next[k] = pre > 3'(k);
        end
        for (int k = 0; k < 15; k++) begin
            post_next[k] = post > 4'(k);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_units <= '0;
            post_units <= '0;
        end else begin
            pre_units <= pre_next;
            post_units <= post_next;
        end
    end

endmodule
