// Reset test of the whole logic

`timescale 1ns/1ps

module test_reset;

    logic        rst;
    logic        ref_clk = 1'b0, clk_fb = 1'b0;
    logic [15:0] q = 16'h00FF;
    logic [5:0]  ramp_time = 6'b110000;
    logic [31:0] prdata;
    logic        pready, pslverr, bias_en, trim_mode, sign, lock, lol;
    logic [4:0]  band;
    logic [8:0]  dco_fine, fine_dtc;
    logic [3:0]  trim, coarse;
    logic [5:0]  modulus;
    logic [24:0] in_bits;
    logic [16:0] out_high;
    logic [24:0] out_low;
    logic        clocks_on = 1'b0;

    int passed = 0;
    int failed = 0;
    int worst = 0;

    arkspread_logic dut (
        .rst(rst), .ref_clk(ref_clk), .clk_fb(clk_fb), .q(q), .ramp_time(ramp_time),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00), .pwdata(32'h0),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .bias_en(bias_en), .band(band),
        .dco_fine(dco_fine), .fine_dtc(fine_dtc), .trim(trim), .trim_mode(trim_mode), .sign(sign),
        .coarse(coarse), .modulus(modulus), .lock(lock), .lol(lol)
    );

    // the co-simulation wrapper on the same pins
    assign in_bits = {rst, clk_fb, ref_clk, q, ramp_time};
    cosim_top wrapper (.in_bits(in_bits), .out_high(out_high), .out_low(out_low));

    always #5 if (clocks_on) ref_clk = ~ref_clk;
    always #4.5 if (clocks_on) clk_fb = ~clk_fb;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // count unknown bits on every output pin
    function automatic int unknown_bits();
        logic [109:0] pins;
        int count = 0;
        pins = {prdata, pready, pslverr, bias_en, band, dco_fine, fine_dtc, trim, trim_mode, sign,
                coarse, modulus, lock, lol, out_high, out_low};
        for (int i = 0; i < $bits(pins); i++)
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string what);
        int unknown;
        unknown = unknown_bits();
        if (unknown > worst) worst = unknown;
        check(unknown == 0, $sformatf("%s: %0d unknown output bits", what, unknown));
    endtask

    initial begin
        $display("test_reset: reset from time zero with the clocks stopped");
        rst = 1'b1;
        #1 sample("reset, no clock edge yet");

        $display("test_reset: clocks running under reset");
        clocks_on = 1'b1;
        #200 sample("reset, 20 reference cycles");

        $display("test_reset: release");
        rst = 1'b0;
        for (int k = 0; k < 40; k++) begin
            @(negedge ref_clk);
            if (k % 8 == 0) sample($sformatf("%0d reference cycles after release", k));
        end
        @(negedge ref_clk) sample("40 reference cycles after release");

        $display("test_reset: reset again while running");
        rst = 1'b1;
        #1 sample("second reset");
        #50 rst = 1'b0;
        #100 sample("after the second release");

        $display("unknown_outputs = %0d", worst);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
