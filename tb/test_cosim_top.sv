// Co-simulation wrapper bench

`timescale 1ns/1ps

module test_cosim_top #(
    parameter int FRAC       = 'h8CCCCD,
    parameter int BAND       = 12,
    parameter int TRIM       = 5,
    parameter int LOCK_COUNT = 16
);

    localparam int EDGES = 60;

    logic        rst = 1'b0, clk_fb = 1'b0, ref_clk = 1'b0;
    logic [24:0] in_bits;
    logic [16:0] out_high;
    logic [24:0] out_low;
    logic [41:0] word;

    int passed = 0;
    int failed = 0;
    int bad = 0;
    int moduli [64];
    int first_lock = -1;
    int first_detect = -1;
    logic [4:0] band_pins;
    logic [3:0] trim_pins;

    cosim_top #(.FRAC(FRAC), .BAND(BAND), .TRIM(TRIM), .LOCK_COUNT(LOCK_COUNT)) wrapper (
        .in_bits(in_bits), .out_high(out_high), .out_low(out_low)
    );

    // zero error on the TDC, no ramp bit set
    assign in_bits = {rst, clk_fb, ref_clk, 16'h00FF, 6'd0};
    assign word    = {out_high, out_low};

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Print in the smoke deck's format, so the two runs can be compared.
    task automatic sample(input int edge_index);
        $display("edge %0d modulus = %0d coarse = %0d sign = %0d fine_dtc = %0d dco_fine = %0d band = %0d trim = %0d trim_mode = %0d bias_en = %0d lock = %0d lol = %0d",
                 edge_index, 6'(~word[5:0]), 4'(~word[9:6]), 1'(~word[10]), 9'(~word[24:16]),
                 9'(~word[33:25]), 5'(~word[38:34]), 4'(~word[15:12]), 1'(~word[11]),
                 1'(~word[39]), word[41], word[40]);
        if (word !== {wrapper.lock, wrapper.lol, ~wrapper.bias_en, ~wrapper.band, ~wrapper.dco_fine,
                      ~wrapper.fine_dtc, ~wrapper.trim, ~wrapper.trim_mode, ~wrapper.sign,
                      ~wrapper.coarse, ~wrapper.modulus})
            bad++;
        if (edge_index >= 0) moduli[edge_index] = 6'(~word[5:0]);
        if (first_lock < 0 && word[41]) first_lock = edge_index;
        if (first_detect < 0 && wrapper.dut.lock_fb) first_detect = edge_index;
    endtask

    always #5 ref_clk = ~ref_clk;

    // same timeline as the smoke deck: rst from 1 ns to 243 ns, clk_fb rising from 31 ns
    initial begin
        #1 rst = 1'b1;
        #0.05;
        band_pins = ~word[38:34];
        trim_pins = ~word[15:12];
        check(wrapper.logic_rst && !word[39] && band_pins == BAND && trim_pins == TRIM &&
              9'(~word[33:25]) == 9'(wrapper.DCO_FINE_PRESET),
              "bias on and preset band, DCO word and trim while the wrapper resets the logic");
        #19.95;
        check((^word) !== 1'bx, "every output known during reset");
        #10 clk_fb = 1'b1;
        #5 clk_fb = 1'b0;
        #3 sample(-1);
        for (int k = 0; k < EDGES; k++) begin
            #2 clk_fb = 1'b1;
            #2 if (k == 20) rst = 1'b0;
            #3 clk_fb = 1'b0;
            #3 sample(k);
        end
        check(bad == 0, $sformatf("bit map matches the logic at every edge (%0d misses)", bad));
        band_pins = ~word[38:34];
        trim_pins = ~word[15:12];
        check(band_pins == BAND && trim_pins == TRIM && word[11] && !word[39],
              "preset band and trim reach the pins, trim mode off, bias on");
        check(moduli[EDGES - 1] != moduli[EDGES - 2] || moduli[EDGES - 2] != moduli[EDGES - 3],
              "the modulus moves on a fractional channel");
        check(first_lock > 20 && first_lock < EDGES, $sformatf("lock after the preset start (edge %0d)", first_lock));
        // two synchronizer flops, with the pin armed on the move to LOCKED
        check(first_detect >= 0 && first_lock - first_detect <= 2,
              $sformatf("lock pin %0d cycles after the detector's lock (at most 2)", first_lock - first_detect));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_cosim_top failed");
        $finish(0);
    end

endmodule
