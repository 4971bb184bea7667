// PI loop filter bench

`timescale 1ns/1ps

module test_loop_filter;

    localparam int PRESET = 256;

    logic              clk = 1'b0;
    logic              rst;
    logic signed [4:0] error = '0;
    logic       [15:0] kp, ki;
    logic              loop_sign;
    logic       [8:0]  dco_fine;

    int passed = 0;
    int failed = 0;

    loop_filter #(.DCO_FINE_PRESET(PRESET)) dut (
        .clk(clk), .rst(rst), .error(error), .kp(kp), .ki(ki),
        .loop_sign(loop_sign), .dco_fine(dco_fine)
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

    task automatic restart(input real p_gain, input real i_gain, input logic negative);
        kp = 16'($rtoi(p_gain * 4096.0));
        ki = 16'($rtoi(i_gain * 4096.0));
        loop_sign = negative;
        error = '0;
        rst = 1'b1;
        #1;
        rst = 1'b0;
        @(negedge clk);
    endtask

    task automatic step(input int value);
        error = 5'(value);
        @(posedge clk);
        #1;
    endtask

    // Step the error and follow the exact PI response cycle by cycle.
    task automatic step_response(input logic negative, input int value);
        real integral, expected;
        int bad, first;
        restart(0.4375, 0.046875, negative);
        integral = 0.0;
        bad = 0;
        for (int n = 0; n < 40; n++) begin
            step(value);
            integral += 0.046875 * value;
            expected = PRESET + (negative ? -1.0 : 1.0) * (0.4375 * value + integral);
            if (n == 0) first = dco_fine;
            if (dco_fine != $floor(expected + 0.5)) bad++;
        end
        $display("loop_sign %0d, error %0d: first %0d, after 40 cycles %0d", negative, value,
                 first, dco_fine);
        check(bad == 0, $sformatf("follows preset %s (kp e + sum ki e) (%0d misses)",
                                  negative ? "-" : "+", bad));
        check(negative ? (value > 0 ? dco_fine < PRESET : dco_fine > PRESET)
                       : (value > 0 ? dco_fine > PRESET : dco_fine < PRESET),
              "moves the expected way");
    endtask

    initial begin
        int cycles;

        $display("test_loop_filter: reset state");
        kp = 16'd1792;
        ki = 16'd48;
        loop_sign = 1'b1;
        rst = 1'b1;
        #1;
        check(dco_fine === 9'(PRESET), "preset during reset");
        rst = 1'b0;
        @(negedge clk);
        step(0);
        step(0);
        check(dco_fine == PRESET, "holds the preset at zero error");

        $display("test_loop_filter: step response");
        step_response(1'b1, 3);
        step_response(1'b1, -5);
        step_response(1'b0, 3);
        step_response(1'b0, -8);

        $display("test_loop_filter: zero error holds the integral");
        restart(0.5, 0.25, 1'b0);
        for (int n = 0; n < 8; n++) step(4);
        step(0);
        cycles = dco_fine;
        for (int n = 0; n < 8; n++) step(0);
        check(dco_fine == cycles && cycles == PRESET + 8, $sformatf("holds at %0d", dco_fine));

        $display("test_loop_filter: saturation and windup");
        restart(1.0, 2.0, 1'b0);
        for (int n = 0; n < 200; n++) step(8);
        check(dco_fine == 511, $sformatf("pinned at 511 (%0d)", dco_fine));
        cycles = 0;
        while (dco_fine == 511 && cycles < 100) begin
            step(-1);
            cycles++;
        end
        check(cycles <= 2, $sformatf("leaves 511 %0d cycles after the error turns", cycles));

        restart(1.0, 2.0, 1'b1);
        for (int n = 0; n < 200; n++) step(8);
        check(dco_fine == 0, $sformatf("pinned at 0 (%0d)", dco_fine));
        cycles = 0;
        while (dco_fine == 0 && cycles < 100) begin
            step(-1);
            cycles++;
        end
        check(cycles <= 2, $sformatf("leaves 0 %0d cycles after the error turns", cycles));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_loop_filter failed");
        $finish(0);
    end

endmodule
