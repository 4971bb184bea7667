// Lock detector bench

`timescale 1ns/1ps

module test_lock_detect;

    logic              clk_fb = 1'b0, ref_clk = 1'b0;
    logic              rst;
    logic signed [4:0] error = '0;
    logic        [9:0] lock_count = 10'd64;
    logic              valid = 1'b1, hold = 1'b0, clear = 1'b0;
    logic              fb_on = 1'b1, ref_on = 1'b1, straddle = 1'b0;
    logic              lock_fb, lock, lol, ref_stopped, dco_stopped, dco_running;

    int passed = 0;
    int failed = 0;

    lock_detect dut (
        .clk_fb(clk_fb), .ref_clk(ref_clk), .rst(rst), .error(error), .valid(valid), .hold(hold),
        .lock_count(lock_count), .clear(clear), .armed(1'b1), .lock_fb(lock_fb), .lock(lock), .lol(lol),
        .ref_stopped(ref_stopped), .dco_stopped(dco_stopped), .dco_running(dco_running)
    );

    always #5    if (ref_on) ref_clk = ~ref_clk;
    always #4.75 if (fb_on && !straddle) clk_fb = ~clk_fb;

    // divider edges 0.3 ns after and then 0.3 ns before successive reference edges
    always @(posedge ref_clk)
        if (straddle) begin
            #0.3 clk_fb = 1'b1;
            #4.0 clk_fb = 1'b0;
            #5.4 clk_fb = 1'b1;
            #4.0 clk_fb = 1'b0;
        end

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
        @(posedge clk_fb);
        #1;
    endtask

    // in-window errors of both signs until lock
    task automatic cycles_to_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock_fb && cycles < limit) begin
            step(cycles % 9 - 4);
            cycles++;
        end
    endtask

    task automatic restart(input int count);
        lock_count = 10'(count);
        fb_on  = 1'b1;
        ref_on = 1'b1;
        error  = 5'sd7;
        rst = 1'b1;
        #1;
        rst = 1'b0;
        repeat (4) @(posedge clk_fb);
        #1;
    endtask

    initial begin
        int cycles, slips;

        $display("test_lock_detect: reset");
        rst = 1'b1;
        #1;
        check(!lock && !lol && !lock_fb, "no lock and no loss of lock in reset");

        for (int n = 0; n < 2; n++) begin
            int count;
            count = n == 0 ? 16 : 64;
            $display("test_lock_detect: lock count %0d", count);
            restart(count);
            cycles_to_lock(200, cycles);
            check(cycles == count, $sformatf("lock after %0d in-window cycles (%0d)", count, cycles));
            repeat (4) @(posedge ref_clk);
            #1;
            check(lock && !lol, "lock pin follows on ref_clk");
        end

        $display("test_lock_detect: held comparisons leave the count as it is");
        restart(16);
        cycles = 0;
        for (int k = 0; k < 40; k++) begin
            // every other comparison held, and far outside the window
            hold = k % 2 == 1;
            step(hold ? 8 : 0);
            if (lock_fb && cycles == 0) cycles = k + 1;
        end
        hold = 1'b0;
        check(lock_fb, "lock counted over the comparisons that were not held");
        check(cycles == 31, $sformatf("lock on the 16th comparison not held (%0d)", cycles));
        for (int k = 0; k < 8; k++) begin
            hold = 1'b1;
            step(8);
        end
        hold = 1'b0;
        check(lock_fb, "held comparisons outside the window do not drop lock");

        $display("test_lock_detect: a slipping loop never reads as lock");
        restart(16);
        slips = 0;
        for (int k = 0; k < 2000; k++) begin
            // a phase that drifts through the window and wraps, 12 cycles inside in every 17
            step(((k % 17) - 6));
            if (lock_fb) slips++;
        end
        check(slips == 0, $sformatf("no lock in 2000 slipping cycles (%0d)", slips));

        $display("test_lock_detect: loss of lock on error is sticky");
        restart(16);
        cycles_to_lock(100, cycles);
        repeat (4) step(7);
        check(!lock_fb, "four errors outside the window drop lock");
        repeat (4) @(posedge ref_clk);
        #1;
        check(lol && !lock, "lol set, lock pin low");
        cycles_to_lock(100, cycles);
        repeat (4) @(posedge ref_clk);
        #1;
        check(lol && !lock, "lol stays set after relock");
        @(negedge ref_clk) clear = 1'b1;
        @(negedge ref_clk) clear = 1'b0;
        repeat (8) @(posedge ref_clk);
        #1;
        check(!lol && lock, "clear drops lol and frees the lock pin");

        $display("test_lock_detect: stopped reference");
        restart(16);
        cycles_to_lock(100, cycles);
        repeat (4) @(posedge ref_clk);
        ref_on = 1'b0;
        cycles = 0;
        while (!lol && cycles < 100) begin
            step(0);
            cycles++;
        end
        check(lol, $sformatf("lol set %0d clk_fb cycles after the last reference edge", cycles));
        check(cycles <= 16, "within 16 clk_fb cycles");
        repeat (50) step(0);
        check(lol && !lock_fb, "lol holds with the reference stopped");

        $display("test_lock_detect: stopped DCO");
        restart(16);
        cycles_to_lock(100, cycles);
        repeat (4) @(posedge ref_clk);
        fb_on = 1'b0;
        cycles = 0;
        while (!lol && cycles < 100) begin
            @(posedge ref_clk);
            #1;
            cycles++;
        end
        check(lol && dco_stopped && !lock, $sformatf("lol set %0d reference cycles after clk_fb stops", cycles));
        check(cycles <= 16, "within 16 reference cycles");

        $display("test_lock_detect: divider edges straddling the reference edges");
        restart(16);
        @(negedge clk_fb);
        straddle = 1'b1;
        repeat (200) @(posedge ref_clk);
        check(!dco_stopped && dco_running, "a running DCO whose edges straddle the reference edges is not stopped");
        straddle = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_lock_detect failed");
        $finish(0);
    end

endmodule
