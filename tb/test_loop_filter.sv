// PI loop filter bench

`timescale 1ns/1ps

module test_loop_filter;

    localparam int PRESET = 256;

    logic               clk = 1'b0;
    logic               rst;
    logic signed [4:0]  error = '0;
    logic        [15:0] kp = '0, ki = '0;
    logic               loop_sign = 1'b1, normalize = 1'b0, enable = 1'b1, gear = 1'b0;
    logic        [15:0] dco_gain = 16'd8736, tdc_gain = 16'd1280;
    logic signed [23:0] feed_forward = '0;
    logic               measure_tdc = 1'b0, measure_dco = 1'b0;
    logic signed [4:0]  dither;
    logic signed [29:0] probe;
    logic        [15:0] tdc_gain_measured, dco_gain_measured;
    logic               tdc_done, dco_done, fine_end;
    logic        [8:0]  dco_fine;

    int passed = 0;
    int failed = 0;

    loop_filter #(.DCO_FINE_RESET(PRESET)) dut (
        .clk(clk), .rst(rst), .error(error), .enable(enable), .gear(gear), .pull(1'b0), .kp_acquire(kp),
        .ki_acquire(ki), .kp_track(16'd1), .ki_track(16'd1), .normalize(normalize),
        .dco_gain(dco_gain), .tdc_gain(tdc_gain), .fine_gain(16'd26240), .loop_sign(loop_sign), .preset(9'(PRESET)),
        .feed_forward(feed_forward), .measure_tdc(measure_tdc), .measure_dco(measure_dco),
        .dither(dither), .probe(probe), .tdc_gain_measured(tdc_gain_measured),
        .dco_gain_measured(dco_gain_measured), .tdc_done(tdc_done), .dco_done(dco_done),
        .dco_fine(dco_fine), .fine_end(fine_end)
    );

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

    task automatic restart(input int p_gain, input int i_gain, input logic negative);
        kp = 16'(p_gain);
        ki = 16'(i_gain);
        loop_sign = negative;
        error = '0;
        rst = 1'b1;
        #1;
        rst = 1'b0;
        repeat (2) @(posedge clk);
        #1;
    endtask

    // present one error before the next edge
    task automatic step(input int value);
        error = 5'(value);
        @(posedge clk);
        #1;
    endtask

    // Follow the filter bit for bit: products on the edge after the error,
    // integral, level and sigma-delta on the edge after that.
    localparam int RUN = 60;
    int values [RUN];
    int expected [RUN];
    int seen [RUN];

    task automatic exact_response(input logic negative, input int p_gain, input int i_gain);
        longint integral, proportional, level, code;
        int residue, sum, bad;
        restart(p_gain, i_gain, negative);
        integral = 0;
        residue = 0;
        for (int n = 0; n < RUN; n++) begin
            proportional = p_gain * values[n];
            integral += i_gain * values[n];
            level = PRESET * 4096 + (negative ? -(proportional + integral) : proportional + integral);
            sum = int'((level >>> 8) & 15) + residue;
            code = (level >>> 12) + (sum >> 4);
            residue = sum & 15;
            expected[n] = code < 0 ? 0 : code > 511 ? 511 : int'(code);
        end
        bad = 0;
        for (int n = 0; n < RUN; n++) begin
            step(values[n]);
            if (n >= 1) seen[n - 1] = dco_fine;
        end
        step(0);
        seen[RUN - 1] = dco_fine;
        for (int n = 0; n < RUN; n++)
            if (seen[n] != expected[n]) begin
                if (bad < 4)
                    $display("    cycle %0d: %0d, expected %0d", n, seen[n], expected[n]);
                bad++;
            end
        check(bad == 0, $sformatf("loop_sign %0d, kp %0d, ki %0d: %0d cycles bit-exact, two edges of latency (%0d misses)",
                                  negative, p_gain, i_gain, RUN, bad));
    endtask

    initial begin
        int cycles, low, high;
        real mean;

        $display("test_loop_filter: reset state");
        rst = 1'b1;
        #1;
        check(dco_fine === 9'(PRESET) && !fine_end, "preset during reset");
        rst = 1'b0;
        restart(1792, 48, 1'b1);
        repeat (4) step(0);
        check(dco_fine == PRESET, "holds the preset at zero error");

        $display("test_loop_filter: exact response");
        for (int n = 0; n < RUN; n++) values[n] = n < 20 ? 3 : n < 40 ? -5 : (n * 7) % 17 - 8;
        exact_response(1'b1, 1792, 48);
        exact_response(1'b0, 1792, 48);
        exact_response(1'b1, 333, 7);

        $display("test_loop_filter: a sixteenth of a code by sigma-delta");
        restart(0, 0, 1'b0);
        feed_forward = 24'sd1280;   // 5/16 of a code
        repeat (4) step(0);
        low = 511;
        high = 0;
        mean = 0.0;
        for (int n = 0; n < 160; n++) begin
            step(0);
            mean += dco_fine;
            if (dco_fine < low) low = dco_fine;
            if (dco_fine > high) high = dco_fine;
        end
        mean /= 160.0;
        check(low == PRESET && high == PRESET + 1 && mean > PRESET + 0.3 && mean < PRESET + 0.33,
              $sformatf("mean %.4f codes, expected %.4f", mean, PRESET + 0.3125));
        feed_forward = '0;

        $display("test_loop_filter: saturation and windup");
        restart(4096, 8192, 1'b0);
        for (int n = 0; n < 200; n++) step(8);
        check(dco_fine == 511 && fine_end, $sformatf("pinned at 511 with the end flag (%0d)", dco_fine));
        cycles = 0;
        while (dco_fine == 511 && cycles < 100) begin
            step(-1);
            cycles++;
        end
        check(cycles <= 3, $sformatf("leaves 511 %0d cycles after the error turns", cycles));

        restart(4096, 8192, 1'b1);
        for (int n = 0; n < 200; n++) step(8);
        check(dco_fine == 0 && fine_end, $sformatf("pinned at 0 with the end flag (%0d)", dco_fine));
        cycles = 0;
        while (dco_fine == 0 && cycles < 100) begin
            step(-1);
            cycles++;
        end
        check(cycles <= 3, $sformatf("leaves 0 %0d cycles after the error turns", cycles));

        $display("test_loop_filter: normalization");
        restart(6554, 176, 1'b1);
        normalize = 1'b1;
        repeat (90) step(0);
        // 8736 * 2^24 / (1280 * 26240), a loop gain of 0.1 a cycle
        check(dut.ratio == 16'd4363, $sformatf("ratio %0d, expected 4363", dut.ratio));
        // 6554 * 4363 / 2^8 and 176 * 4363 / 2^8, with 20 fraction bits
        check(dut.kp_used == 24'd111699 && dut.ki_used == 24'd2999,
              $sformatf("gains %0d and %0d, expected 111699 and 2999", dut.kp_used, dut.ki_used));
        tdc_gain = 16'd640;
        repeat (90) step(0);
        check(dut.ratio == 16'd8727 && dut.kp_used == 24'd223424,
              $sformatf("half the TDC gain doubles KP (%0d)", dut.kp_used));
        tdc_gain = 16'd1280;
        dco_gain = 16'd4368;
        repeat (90) step(0);
        check(dut.ratio == 16'd2181 && dut.kp_used == 24'd55837,
              $sformatf("half the DCO gain halves KP (%0d)", dut.kp_used));
        dco_gain = 16'd8736;
        normalize = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_loop_filter failed");
        $finish(0);
    end

endmodule
