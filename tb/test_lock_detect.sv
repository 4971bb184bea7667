// Lock detector bench

`timescale 1ns/1ps

module test_lock_detect;

    logic              clk = 1'b0;
    logic              rst;
    logic signed [4:0] error = '0;
    logic        [9:0] lock_count = 10'd64;
    logic              lock;
    logic              valid = 1'b1;

    int passed = 0;
    int failed = 0;

    lock_detect dut (.clk(clk), .rst(rst), .error(error), .valid(valid), .lock_count(lock_count), .lock(lock));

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

    task automatic step(input int value);
        error = 5'(value);
        @(posedge clk);
        #1;
    endtask

    // count cycles of in-window error until lock
    task automatic cycles_to_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            step(cycles % 9 - 4);
            cycles++;
        end
    endtask

    task automatic restart;
        rst = 1'b1;
        #1;
        rst = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        int cycles;

        $display("test_lock_detect: reset state");
        rst = 1'b1;
        #1;
        check(lock === 1'b0, "lock low during reset");
        @(negedge clk);
        rst = 1'b0;

        $display("test_lock_detect: lock count");
        cycles_to_lock(200, cycles);
        check(cycles == 64, $sformatf("asserts after 64 cycles within +-4 (%0d)", cycles));

        restart();
        for (int n = 0; n < 63; n++) step(n % 2 ? 4 : -4);
        step(5);
        check(!lock, "an error of 5 restarts the count");
        cycles_to_lock(200, cycles);
        check(cycles == 64, $sformatf("then 64 more cycles (%0d)", cycles));

        lock_count = 10'd10;
        restart();
        cycles_to_lock(200, cycles);
        check(cycles == 10, $sformatf("lock_count 10 gives 10 cycles (%0d)", cycles));
        lock_count = 10'd64;

        $display("test_lock_detect: invalid cycles");
        restart();
        valid = 1'b0;
        for (int n = 0; n < 80; n++) step(0);
        check(!lock, "no count while valid is low");
        valid = 1'b1;
        cycles_to_lock(200, cycles);
        check(cycles == 64, $sformatf("counts once valid rises (%0d)", cycles));
        valid = 1'b0;
        for (int n = 0; n < 8; n++) step(8);
        check(lock, "no miss counted while valid is low");
        valid = 1'b1;

        $display("test_lock_detect: loss of lock");
        restart();
        cycles_to_lock(200, cycles);
        for (int n = 0; n < 3; n++) step(-6);
        step(0);
        for (int n = 0; n < 3; n++) step(8);
        check(lock, "three misses in a row keep lock");
        step(-8);
        check(!lock, "the fourth miss in a row clears lock");
        step(0);
        check(!lock, "stays clear on the next good cycle");
        cycles_to_lock(200, cycles);
        check(cycles == 63, $sformatf("counts again from the first good cycle (%0d more)", cycles));

        $display("test_lock_detect: reset while locked");
        rst = 1'b1;
        #1;
        check(lock === 1'b0, "reset clears lock without a clock edge");
        rst = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_lock_detect failed");
        $finish(0);
    end

endmodule
