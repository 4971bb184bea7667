// Co-simulation wrapper: preset fraction of a DCO code

`timescale 1ns/1ps

module test_cosim_fraction;

    localparam int PRESET   = 143;
    localparam int FRACTION = 64;
    localparam int EDGES    = 48;
    localparam int SKIPPED  = 16;

    logic        rst = 1'b1, clk_fb = 1'b0, ref_clk = 1'b0;
    logic [24:0] in_bits;
    logic [16:0] out_high;
    logic [24:0] out_low;
    int          sum = 0;
    real         mean;

    cosim_top #(.DCO_FINE_PRESET(PRESET), .DCO_FINE_FRACTION(FRACTION), .KP(0), .KI(0),
                .LOCK_COUNT(16)) wrapper (
        .in_bits(in_bits), .out_high(out_high), .out_low(out_low)
    );

    // zero error on the TDC, no ramp bit set
    assign in_bits = {rst, clk_fb, ref_clk, 16'h00FF, 6'd0};

    always #5 ref_clk = ~ref_clk;

    // average the DCO word with the loop gains at zero
    initial begin
        #12 rst = 1'b0;
        for (int k = 0; k < EDGES; k++) begin
            #3 clk_fb = 1'b1;
            #5 clk_fb = 1'b0;
            #2;
            if (k >= SKIPPED) sum += 9'(~out_high[8:0]);
        end
        mean = real'(sum) / (EDGES - SKIPPED);
        $display("mean DCO word %.4f, expected %.4f", mean, PRESET + FRACTION / 256.0);
        if (mean < PRESET + FRACTION / 256.0 - 0.01 || mean > PRESET + FRACTION / 256.0 + 0.01) begin
            $display("0 passed, 1 failed");
            $fatal(1, "test_cosim_fraction failed");
        end
        $display("1 passed, 0 failed");
        $finish(0);
    end

endmodule
