// TDC thermometer decode

module tdc_decode (
    input  logic        [15:0] q,
    output logic signed [4:0]  error
);

    // Count the ones rather than find the edge, so a bubble costs at most
    // one LSB instead of a wrong word.
    always_comb begin
        error = -5'sd8;
        for (int i = 0; i < 16; i++)
            error = error + $signed({4'b0000, q[i]});
    end

endmodule
