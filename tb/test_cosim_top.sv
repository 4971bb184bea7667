// Co-simulation wrapper bench

`timescale 1ns/1ps

module test_cosim_top #(
    parameter int FRAC       = 'h8CCCCD,
    parameter int LOCK_COUNT = 4
);

    logic [17:0] in_bits;
    logic [15:0] out_high;
    logic [21:0] out_low;
    logic [37:0] word;
    logic [5:0]  modulus;
    logic [3:0]  coarse;
    logic        sign, bias_en, lock;
    logic [1:0]  trim;
    logic [8:0]  fine_dtc, dco_fine;
    logic [4:0]  band;

    int passed = 0;
    int failed = 0;
    int bad = 0;

    cosim_top #(.FRAC(FRAC), .LOCK_COUNT(LOCK_COUNT)) dut (
        .in_bits(in_bits), .out_high(out_high), .out_low(out_low)
    );

    // reference core on the same pins
    loop_core #(.FRAC(FRAC), .BAND(16), .LOCK_COUNT(LOCK_COUNT)) reference (
        .clk_fb(in_bits[16]), .rst(in_bits[17]), .q(in_bits[15:0]), .modulus(modulus),
        .coarse(coarse), .sign(sign), .trim(trim), .fine_dtc(fine_dtc), .band(band),
        .dco_fine(dco_fine), .bias_en(bias_en), .lock(lock)
    );

    assign word = {out_high, out_low};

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
        $display("edge %0d modulus = %0d coarse = %0d sign = %0d fine_dtc = %0d dco_fine = %0d band = %0d trim = %0d bias_en = %0d lock = %0d",
                 edge_index, ~word[5:0], ~word[9:6], ~word[10], ~word[21:13], ~word[30:22],
                 ~word[35:31], ~word[12:11], ~word[36], word[37]);
        if (word !== {lock, ~bias_en, ~band, ~dco_fine, ~fine_dtc, ~trim, ~sign, ~coarse, ~modulus})
            bad++;
    endtask

    // same timeline as the smoke deck: reset to 25 ns, clk_fb rising from 30 ns
    initial begin
        in_bits = {1'b1, 1'b0, 16'h0FFF};
        #20;
        check((^word) !== 1'bx, "every output known during reset");
        #5 in_bits[17] = 1'b0;
        #3 sample(-1);
        for (int k = 0; k < 10; k++) begin
            #2 in_bits[16] = 1'b1;
            #5 in_bits[16] = 1'b0;
            #3 sample(k);
        end
        check(bad == 0, $sformatf("bit map matches the core at every edge (%0d misses)", bad));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_cosim_top failed");
        $finish(0);
    end

endmodule
