// Phase-error monitor bench

`timescale 1ns/1ps

module test_monitor;

    logic               clk = 1'b0, rst;
    logic signed [4:0]  error = '0;
    logic signed [15:0] mean;
    logic        [15:0] square;
    logic               mean_flag, square_flag;

    int passed = 0;
    int failed = 0;

    monitor dut (
        .clk(clk), .rst(rst), .enable(1'b1), .error(error), .mean_limit(8'd32),
        .square_limit(16'd4096), .mean(mean), .square(square), .mean_flag(mean_flag),
        .square_flag(square_flag)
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

    // feed a repeating pattern long enough for the 2^-8 average to settle
    task automatic feed(input int a, input int b, input int cycles);
        for (int k = 0; k < cycles; k++) begin
            error = 5'(k % 2 == 0 ? a : b);
            @(posedge clk);
            #1;
        end
    endtask

    initial begin
        real m, s;
        rst = 1'b1;
        #1 rst = 1'b0;

        $display("test_monitor: errors 3 and 0 alternating");
        feed(3, 0, 4000);
        m = mean / 256.0;
        s = square / 256.0;
        $display("mean %.3f LSB, mean square %.3f LSB^2", m, s);
        check(m > 1.4 && m < 1.6, "mean 1.5 LSB");
        check(s > 4.3 && s < 4.7, "mean square 4.5 LSB^2");
        check(!mean_flag && !square_flag, "no flag under the limits");

        $display("test_monitor: errors -4 and -2 alternating");
        feed(-4, -2, 4000);
        m = mean / 256.0;
        s = square / 256.0;
        $display("mean %.3f LSB, mean square %.3f LSB^2", m, s);
        check(m < -2.9 && m > -3.1, "mean -3 LSB");
        check(s > 9.8 && s < 10.2, "mean square 10 LSB^2");
        check(mean_flag, "mean flag above 2 LSB");

        $display("test_monitor: errors 6 and -6 alternating");
        feed(6, -6, 4000);
        m = mean / 256.0;
        s = square / 256.0;
        $display("mean %.3f LSB, mean square %.3f LSB^2", m, s);
        check(m > -0.1 && m < 0.1, "mean 0");
        check(s > 35.0 && s < 37.0 && square_flag && !mean_flag, "mean square 36 LSB^2, square flag only");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_monitor failed");
        $finish(0);
    end

endmodule
