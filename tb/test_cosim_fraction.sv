// Co-simulation wrapper: preset fraction of a DCO code

`timescale 1ns/1ps

module test_cosim_fraction;

    localparam int EDGES  = 48;
    localparam int WINDOW = 16;

    logic        rst = 1'b1, clk_fb = 1'b0, ref_clk = 1'b0;
    logic [24:0] in_bits;
    logic [16:0] out_falling, out_rising;
    logic [24:0] low_falling, low_rising;
    int          sums [2][EDGES / WINDOW];
    int          passed = 0;
    int          failed = 0;

    // both loop signs, fractions on the sigma-delta's 1/16 grid
    cosim_top #(.DCO_FINE_PRESET(143), .DCO_FINE_FRACTION(64), .LOOP_SIGN(-1), .KP(0), .KI(0),
                .LOCK_COUNT(16)) falling (
        .in_bits(in_bits), .out_high(out_falling), .out_low(low_falling)
    );
    cosim_top #(.DCO_FINE_PRESET(300), .DCO_FINE_FRACTION(208), .LOOP_SIGN(1), .KP(0), .KI(0),
                .LOCK_COUNT(16)) rising (
        .in_bits(in_bits), .out_high(out_rising), .out_low(low_rising)
    );

    // zero error on the TDC, no ramp bit set
    assign in_bits = {rst, clk_fb, ref_clk, 16'h00FF, 6'd0};

    always #5 ref_clk = ~ref_clk;

    task automatic check(input real mean, input real expected, input string what);
        if (mean > expected - 0.01 && mean < expected + 0.01) begin
            passed++;
            $display("  pass  %s: mean DCO word %.4f", what, mean);
        end else begin
            failed++;
            $display("  FAIL  %s: mean DCO word %.4f, expected %.4f", what, mean, expected);
        end
    endtask

    // average the DCO word in windows of 16 edges, from the first clk_fb edge
    initial begin
        #12 rst = 1'b0;
        for (int k = 0; k < EDGES; k++) begin
            #3 clk_fb = 1'b1;
            #5 clk_fb = 1'b0;
            #2;
            sums[0][k / WINDOW] += 9'(~out_falling[8:0]);
            sums[1][k / WINDOW] += 9'(~out_rising[8:0]);
        end
        for (int w = 0; w < EDGES / WINDOW; w++) begin
            check(real'(sums[0][w]) / WINDOW, 143 + 64 / 256.0, $sformatf("loop sign -1, edges %0d to %0d", w * WINDOW, w * WINDOW + WINDOW - 1));
            check(real'(sums[1][w]) / WINDOW, 300 + 208 / 256.0, $sformatf("loop sign +1, edges %0d to %0d", w * WINDOW, w * WINDOW + WINDOW - 1));
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_cosim_fraction failed");
        $finish(0);
    end

endmodule
