// MASH 1-1 bench

`timescale 1ns/1ps

module test_mash11;

    localparam longint ONE = 64'd1 << 24;

    logic               clk = 1'b0;
    logic               rst;
    logic               clear = 1'b0;
    logic        [23:0] frac = '0;
    logic signed [2:0]  y;
    logic signed [25:0] tq;

    int passed = 0;
    int failed = 0;

    mash11 dut (.clk(clk), .rst(rst), .clear(clear), .frac(frac), .y(y), .tq(tq));

    always #5 clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Run the modulator from reset for a number of steps and compare every
    // step against the exact running sum of y - frac.
    task automatic run_word(input logic [23:0] word, input int steps, input bit wobble);
        longint sum_y, sum_frac, running, worst_tq;
        int bad_sum, bad_range, bad_y;
        logic [23:0] applied;
        sum_y = 0; sum_frac = 0; running = 0; worst_tq = 0;
        bad_sum = 0; bad_range = 0; bad_y = 0;

        rst = 1'b1;
        frac = word;
        @(negedge clk);
        rst = 1'b0;
        for (int n = 0; n < steps; n++) begin
            if (wobble)
                frac = word + 24'($urandom_range(0, 255)) - 24'd128;
            applied = frac;
            @(posedge clk);
            #1;
            // tq of this step is the error before this step's own cycle
            if (longint'(tq) != running) bad_sum++;
            if (longint'(tq) <= -ONE || longint'(tq) >= ONE) bad_range++;
            if (y < -1 || y > 2) bad_y++;
            if ((tq < 0 ? -longint'(tq) : longint'(tq)) > worst_tq)
                worst_tq = tq < 0 ? -longint'(tq) : longint'(tq);
            running  += longint'(y) * ONE - longint'(applied);
            sum_y    += y;
            sum_frac += applied;
        end

        $display("frac 0x%06h %s, %0d steps, mean y %.9f, target %.9f, worst |tq| %.6f",
                 word, wobble ? "moving" : "fixed", steps, real'(sum_y) / steps,
                 real'(sum_frac) / steps / real'(ONE), real'(worst_tq) / real'(ONE));
        check(bad_sum == 0, $sformatf("tq equals the running sum (%0d misses)", bad_sum));
        check(bad_range == 0, $sformatf("tq inside (-1, 1) (%0d misses)", bad_range));
        check(bad_y == 0, $sformatf("y inside -1..2 (%0d misses)", bad_y));
        check((sum_y * ONE - sum_frac) > -ONE && (sum_y * ONE - sum_frac) < ONE,
              "sum of y within one period of the sum of frac");
    endtask

    initial begin
        $display("test_mash11: reset state");
        rst = 1'b1;
        #1;
        check(y === 3'sd0 && tq === 26'sd0, "outputs zero during reset");

        $display("test_mash11: fixed words");
        run_word(24'h800000, 4096, 1'b0);
        run_word(24'h000000, 1024, 1'b0);
        run_word(24'h000001, 4096, 1'b0);
        run_word(24'hFFFFFF, 4096, 1'b0);
        run_word(24'h999999, 100000, 1'b0);
        run_word(24'hF5C28F, 100000, 1'b0);
        run_word(24'h555555, 100000, 1'b0);
        run_word(24'h19999A, 100000, 1'b0);
        for (int k = 0; k < 4; k++)
            run_word(24'($urandom()), 20000, 1'b0);

        $display("test_mash11: moving word");
        run_word(24'h7FFF00, 20000, 1'b1);

        // A clear holds every accumulator at zero, so a quarter then gives tq = 0 every fourth step.
        $display("test_mash11: clear");
        frac = 24'h999999;
        repeat (7) @(posedge clk);
        clear = 1'b1;
        frac  = 24'h400000;
        @(posedge clk);
        #1;
        check(y === 3'sd0 && tq === 26'sd0, "outputs zero after a clear");
        clear = 1'b0;
        begin
            int zeros;
            zeros = 0;
            for (int n = 0; n < 64; n++) begin
                @(posedge clk);
                #1;
                if (tq === 26'sd0) zeros++;
            end
            check(zeros == 16, $sformatf("frac 1/4 from a clear: tq zero in 16 of 64 steps (%0d)", zeros));
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_mash11 failed");
        $finish(0);
    end

endmodule
