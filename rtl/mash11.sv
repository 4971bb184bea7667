// MASH 1-1 modulator

module mash11 (
    input  logic               clk,
    input  logic               rst,
    input  logic               clear,    // synchronous: hold every accumulator at zero
    input  logic        [23:0] frac,
    output logic signed [2:0]  y,
    output logic signed [25:0] tq
);

    logic        [23:0] acc1, acc2, acc2_prev;
    logic               carry2_prev;
    logic        [24:0] sum1, sum2;

    // two cascaded accumulators
    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};

    // The error at the start of a cycle is the first difference of the
    // second accumulator, so tq stays inside (-1, 1) periods with no
    // running sum to overflow, even while frac moves.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc1        <= '0;
            acc2        <= '0;
            acc2_prev   <= '0;
            carry2_prev <= 1'b0;
            y           <= '0;
            tq          <= '0;
        end else begin
            acc1        <= clear ? '0 : sum1[23:0];
            acc2        <= clear ? '0 : sum2[23:0];
            acc2_prev   <= clear ? '0 : acc2;
            carry2_prev <= !clear && sum2[24];
            y           <= clear ? 3'sd0 : $signed({2'b00, sum1[24]}) + $signed({2'b00, sum2[24]})
                                           - $signed({2'b00, carry2_prev});
            tq          <= clear ? 26'sd0 : $signed({2'b00, acc2_prev}) - $signed({2'b00, acc2});
        end
    end

endmodule
