// DTC code bench

`timescale 1ns/1ps

module test_dtc_code;

    localparam real ONE = 16777216.0;
    localparam int  OFFSET = 32;

    logic               clk = 1'b0;
    logic               rst;
    logic signed [25:0] tq = '0;
    logic        [15:0] fine_gain, gain_pos, gain_neg;
    logic        [3:0]  coarse, coarse_high, coarse_low;
    logic               sign, sign_high, sign_low;
    logic        [8:0]  fine, fine_high, fine_low;
    logic signed [4:0]  step, step_high, step_low;
    logic               upper, upper_high, upper_low;

    int passed = 0;
    int failed = 0;

    dtc_code #(.FINE_RESET(OFFSET)) dut (
        .fine_offset(9'(OFFSET)), .dither(5'sd0),
        .clk(clk), .rst(rst), .tq(tq), .fine_gain(fine_gain),
        .gain_pos(gain_pos), .gain_neg(gain_neg), .step(step), .upper(upper),
        .coarse(coarse), .sign(sign), .fine(fine)
    );

    // second copy near the top of the code range
    dtc_code #(.FINE_RESET(400)) dut_high (
        .fine_offset(9'd400), .dither(5'sd0),
        .clk(clk), .rst(rst), .tq(tq), .fine_gain(fine_gain),
        .gain_pos(gain_pos), .gain_neg(gain_neg), .step(step_high), .upper(upper_high),
        .coarse(coarse_high), .sign(sign_high), .fine(fine_high)
    );

    // third copy at offset 0 with a negative dither, to reach the bottom of the code range
    dtc_code #(.FINE_RESET(0)) dut_low (
        .fine_offset(9'd0), .dither(-5'sd4),
        .clk(clk), .rst(rst), .tq(tq), .fine_gain(fine_gain),
        .gain_pos(gain_pos), .gain_neg(gain_neg), .step(step_low), .upper(upper_low),
        .coarse(coarse_low), .sign(sign_low), .fine(fine_low)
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

    function automatic int coarse_step(input logic [3:0] magnitude, input logic negative);
        return negative ? -int'(magnitude) : int'(magnitude);
    endfunction

    // apply one TQ and return the codes registered for it, the fine code a stage later
    task automatic apply(input logic signed [25:0] value);
        tq = value;
        @(posedge clk);
        @(posedge clk);
        #1;
    endtask

    task automatic set_gains(input int gain, input int positive, input int negative);
        fine_gain = 16'(gain * 16);
        gain_pos  = 16'(positive * 16);
        gain_neg  = 16'(negative * 16);
    endtask

    // Reconstruct TQ from the codes and compare every sample.
    task automatic random_sweep(input int gain, input int samples);
        int bad_step, bad_sign, bad_fine;
        real worst, rebuilt, exact;
        bad_step = 0; bad_sign = 0; bad_fine = 0; worst = 0.0;
        set_gains(gain, gain, gain);
        for (int n = 0; n < samples; n++) begin
            logic signed [25:0] value;
            value = 26'($urandom_range(0, 33554430) - 16777215);
            apply(value);
            exact = real'(value) / ONE;
            if (coarse_step(coarse, sign) != $floor(8.0 * exact)) bad_step++;
            if (sign != (value < 0)) bad_sign++;
            rebuilt = coarse_step(coarse, sign) / 8.0 + (real'(fine) - OFFSET) / gain;
            if ((rebuilt - exact) * gain > 1.0 || (rebuilt - exact) * gain < -1.0) bad_fine++;
            if ($abs(rebuilt - exact) * gain > worst) worst = $abs(rebuilt - exact) * gain;
        end
        $display("gain %0d, %0d random TQ, worst rebuild error %.3f codes", gain, samples, worst);
        check(bad_step == 0, $sformatf("coarse step equals floor(8 TQ) (%0d misses)", bad_step));
        check(bad_sign == 0, $sformatf("sign set for negative TQ (%0d misses)", bad_sign));
        check(bad_fine == 0, $sformatf("TQ rebuilt within one fine code (%0d misses)", bad_fine));
    endtask

    // Hold one TQ and compare the mean fine code with the exact target.
    task automatic hold_mean(input real value, input int gain);
        logic signed [25:0] word;
        real total, target;
        word = 26'($rtoi(value * ONE));
        set_gains(gain, gain, gain);
        total = 0.0;
        apply(word);
        for (int n = 0; n < 1024; n++) begin
            @(posedge clk);
            #1;
            total += fine;
        end
        target = OFFSET + gain * (real'(word) / ONE - $floor(8.0 * real'(word) / ONE) / 8.0);
        $display("TQ %.6f, gain %0d, mean fine %.4f, target %.4f", real'(word) / ONE, gain,
                 total / 1024.0, target);
        check($abs(total / 1024.0 - target) < 0.01, "sigma-delta mean within 0.01 code");
    endtask

    // Rebuild TQ through the branch gains; the fine share stays within one branch step.
    task automatic branch_sweep(input int gain, input int positive, input int negative, input int samples);
        int bad_range, bad_fine, bad_share, clipped;
        real rebuilt, exact, headroom, share, branch, worst;
        bad_range = 0; bad_fine = 0; bad_share = 0; clipped = 0; worst = 0.0;
        set_gains(gain, positive, negative);
        headroom = 8.0 * gain - 9.0 * negative > 0.0 ? (8.0 * gain - 9.0 * negative) / 8.0 : 0.0;
        for (int n = 0; n < samples; n++) begin
            logic signed [25:0] value;
            value = 26'($urandom_range(0, 33554430) - 16777215);
            apply(value);
            exact = real'(value) / ONE;
            branch = sign ? negative : positive;
            if (coarse > 9 || (coarse == 0 && sign)) bad_range++;
            if (fine == 0 || fine == 511) clipped++;
            share = real'(fine) - OFFSET - headroom;
            rebuilt = (coarse_step(coarse, sign) * branch / 8.0 + share) / gain;
            if ((rebuilt - exact) * gain > 1.0 || (rebuilt - exact) * gain < -1.0) bad_fine++;
            if ($abs(rebuilt - exact) * gain > worst) worst = $abs(rebuilt - exact) * gain;
            if (coarse < 9 && (share < -1.0 || share > branch / 8.0 + 1.0)) bad_share++;
        end
        $display("gains %0d, %0d and %0d, %0d random TQ, worst rebuild error %.3f codes", gain, positive,
                 negative, samples, worst);
        check(bad_range == 0, $sformatf("coarse code within -9 to 9 (%0d misses)", bad_range));
        check(clipped == 0, $sformatf("fine code never clips (%0d clipped)", clipped));
        check(bad_fine == 0, $sformatf("TQ rebuilt within one fine code (%0d misses)", bad_fine));
        check(bad_share == 0, $sformatf("fine share within one branch step below m = 9 (%0d misses)", bad_share));
    endtask

    initial begin
        $display("test_dtc_code: reset state");
        set_gains(1640, 1640, 1640);
        rst = 1'b1;
        #1;
        check(coarse === 4'd0 && sign === 1'b0 && fine === 9'(OFFSET), "codes at TQ 0 during reset");
        @(negedge clk);
        rst = 1'b0;

        $display("test_dtc_code: edges of the TQ range");
        apply(26'sd0);
        apply(26'sd0);
        check(coarse == 0 && sign == 0 && fine == OFFSET, "TQ 0 gives coarse 0 and the offset");
        apply(-26'sd2097152);
        check(coarse == 1 && sign == 1 && fine == OFFSET, "TQ -1/8 gives coarse 1, sign 1");
        apply(-26'sd16777215);
        check(coarse == 8 && sign == 1, "TQ just above -1 gives coarse 8, sign 1");
        apply(26'sd16777215);
        check(coarse == 7 && sign == 0 && fine >= OFFSET + 204 && fine <= OFFSET + 205,
              $sformatf("TQ just below 1 gives coarse 7 and a full fine step (fine %0d)", fine));
        apply(-26'sd1);
        check(coarse == 1 && sign == 1 && fine >= OFFSET + 204,
              $sformatf("TQ -2^-24 gives coarse 1, sign 1 and a full fine step (fine %0d)", fine));

        $display("test_dtc_code: random TQ");
        random_sweep(1640, 5000);
        random_sweep(700, 5000);

        $display("test_dtc_code: sigma-delta mean");
        hold_mean(0.3141, 1640);
        hold_mean(-0.7071, 1640);
        hold_mean(0.0617, 973);

        $display("test_dtc_code: branch gains and clipping");
        set_gains(1600, 1760, 1440);
        apply(26'($rtoi(0.30 * ONE)));
        check(coarse == 2 && sign == 0 && fine == OFFSET + 480 - 440,
              $sformatf("positive branch gain takes off its own step (fine %0d)", fine));
        apply(26'($rtoi(-0.20 * ONE)));
        check(coarse == 2 && sign == 1 && fine == OFFSET + 360 - 320,
              $sformatf("negative branch gain takes off its own step (fine %0d)", fine));
        set_gains(1640, 1640, 1640);
        apply(26'($rtoi(0.124 * ONE)));
        apply(26'($rtoi(0.124 * ONE)));
        check(fine_high == 511, $sformatf("fine code clips at 511 (fine %0d)", fine_high));
        set_gains(1640, 1640, 1640);
        apply(26'sd0);
        apply(26'sd0);
        check(fine_low == 0, $sformatf("fine code clips at 0 (fine %0d)", fine_low));

        $display("test_dtc_code: coarse code through the branch gains");
        set_gains(1600, 1280, 1600);
        apply(26'($rtoi(0.95 * ONE)));
        check(coarse == 9 && sign == 0 && fine == OFFSET + 1520 - 1440 && step == 5'sd9,
              $sformatf("short positive branch takes m = 9 (coarse %0d, fine %0d)", coarse, fine));
        set_gains(1600, 1920, 1600);
        apply(26'($rtoi(0.99 * ONE)));
        check(coarse == 6 && sign == 0 && fine == OFFSET + 1584 - 1440 && upper,
              $sformatf("long positive branch takes m = 6 and its upper half (coarse %0d, fine %0d)", coarse, fine));
        set_gains(1600, 1600, 1280);
        apply(26'($rtoi(-0.95 * ONE)));
        check(coarse == 9 && sign == 1 && fine == OFFSET + 160 - 1520 + 1440 && step == -5'sd9,
              $sformatf("short negative branch at m = -9 lifts every code by its shortfall (fine %0d)", fine));
        apply(26'sd0);
        check(coarse == 0 && sign == 0 && fine == OFFSET + 160 && !upper,
              $sformatf("the shortfall also lifts TQ 0 (fine %0d)", fine));
        set_gains(1600, 1600, 1920);
        apply(26'($rtoi(-0.5 * ONE)));
        check(coarse == 4 && sign == 1 && fine == OFFSET + 960 - 800 && upper,
              $sformatf("long negative branch takes m = -4 and its upper half (coarse %0d, fine %0d)", coarse, fine));
        branch_sweep(1640, 1312, 1968, 3000);
        branch_sweep(1640, 1968, 1312, 3000);
        branch_sweep(1640, 1312, 1312, 3000);
        branch_sweep(1640, 1968, 1968, 3000);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_dtc_code failed");
        $finish(0);
    end

endmodule
