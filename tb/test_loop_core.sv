// Loop datapath bench

`timescale 1ns/1ps

module test_loop_core;

    localparam int  NINT        = 30;
    localparam int  FRAC        = 'h8CCCCD;   // N = 30.55
    localparam int  FINE_GAIN   = 1640;
    localparam int  FINE_OFFSET = 32;
    localparam int  PRESET      = 256;
    localparam int  EDGES       = 20000;
    localparam int  LEAD        = 2;
    localparam real N           = NINT + FRAC / 16777216.0;
    localparam real T_REF       = 10000.0;    // ps
    localparam real DCO_STEP    = 0.1;        // MHz per fine code
    localparam real TDC_LSB     = 11.0;       // ps at the TDC input

    logic        clk_fb = 1'b0, ref_clk = 1'b0;
    logic        rst;
    logic [15:0] q = 16'h00FF;
    logic [5:0]  modulus, unused_ramp = '0;
    logic [3:0]  coarse, trim;
    logic        sign, trim_mode;
    logic [8:0]  fine_dtc, dco_fine;
    logic signed [4:0] error;
    logic        ready, ramp_ok, count_busy, fine_end, tdc_done, dco_done;
    logic        lms_settled, lms_failed, mean_flag, square_flag;
    logic [11:0] count;
    logic [15:0] tdc_gain_measured, dco_gain_measured, fine_gain, gain_pos, gain_neg;
    logic signed [15:0] monitor_mean;
    logic [15:0] monitor_square;
    logic        lock_fb, lock, lol, ref_stopped, dco_stopped, dco_running;

    // sequencer levels, driven by the bench
    logic        loop_run = 1'b1, gear = 1'b0, measure_tdc = 1'b0, measure_dco = 1'b0;
    logic        use_measured = 1'b0, lms_run = 1'b0, lms_load = 1'b1;

    // behavioural blocks
    real true_fine_gain = FINE_GAIN;
    real noise_lsb = 0.0;
    int  seed = 7;

    int passed = 0;
    int failed = 0;

    // history indexed by divider edge
    int  cycle_length [EDGES + 8];
    int  step_for     [EDGES + 8];
    int  fine_for     [EDGES + 8];
    real edge_time    [EDGES + 8];
    real residual     [EDGES + 8];
    int  error_seen   [EDGES + 8];
    int  fine_seen    [EDGES + 8];
    bit  lock_seen    [EDGES + 8];
    logic [15:0] word_of [EDGES + 8];

    loop_core dut (
        .clk_fb(clk_fb), .rst(rst), .q(q), .ramp_time(unused_ramp), .configured(1'b1),
        .word({6'(NINT), 24'(FRAC)}), .training_offset(24'hD631F9), .spread_step(16'd0),
        .spread_half(12'd1562), .kp_acquire(16'd1792), .ki_acquire(16'd48), .kp_track(16'd896),
        .ki_track(16'd12), .fine_preset(16'(FINE_GAIN * 16)), .fine_offset(9'(FINE_OFFSET)),
        .pos_preset(16'(FINE_GAIN * 16)), .neg_preset(16'(FINE_GAIN * 16)), .dco_preset(9'(PRESET)),
        .loop_sign(1'b1), .trim_early(3'd1), .trim_late(3'd4), .lms_shift(4'd1),
        .dco_gain_preset(16'd16000), .tdc_gain_preset(16'd596), .mean_limit(8'd32),
        .square_limit(16'd4096), .loop_run(loop_run), .gear(gear), .pull(1'b0), .measure_tdc(measure_tdc),
        .measure_dco(measure_dco), .normalize(1'b0), .use_dco_measured(use_measured), .use_measured(use_measured), .lms_run(lms_run),
        .lms_load(lms_load), .training(1'b0), .acquisition(1'b0), .spread_run(1'b0), .count_run(1'b0),
        .count_mode(1'b0), .trim_in(4'd8), .trim_mode_in(1'b0), .modulus(modulus),
        .coarse(coarse), .sign(sign), .fine_dtc(fine_dtc), .dco_fine(dco_fine), .trim(trim),
        .trim_mode(trim_mode), .error(error), .ready(ready), .ramp_ok(ramp_ok), .count(count),
        .count_busy(count_busy), .fine_end(fine_end), .tdc_done(tdc_done), .dco_done(dco_done),
        .tdc_gain_measured(tdc_gain_measured), .dco_gain_measured(dco_gain_measured),
        .fine_gain(fine_gain), .gain_pos(gain_pos), .gain_neg(gain_neg),
        .lms_settled(lms_settled), .lms_failed(lms_failed), .monitor_mean(monitor_mean),
        .monitor_square(monitor_square), .mean_flag(mean_flag), .square_flag(square_flag)
    );

    lock_detect detector (
        .clk_fb(clk_fb), .ref_clk(ref_clk), .rst(rst), .error(error), .valid(ready),
        .lock_count(10'd64), .clear(1'b0), .armed(1'b1), .lock_fb(lock_fb), .lock(lock), .lol(lol),
        .ref_stopped(ref_stopped), .dco_stopped(dco_stopped), .dco_running(dco_running)
    );

    always #5 ref_clk = ~ref_clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // thermometer word for a time difference at the TDC
    function automatic logic [15:0] tdc_word(input real difference);
        logic [15:0] word;
        for (int i = 0; i < 16; i++)
            word[i] = difference > (i - 8) * TDC_LSB;
        return word;
    endfunction

    // Run the behavioural divider, TADR, fine DTC and TDC around the core.
    // Divider edge k is clk_fb edge k. The TDC retimes the word of comparison
    // k on edge k + 1, so the bench presents it after that edge. In open loop
    // the word stays at zero error and the DCO period stays fixed.
    task automatic run(input bit closed, input real phase, input int edges);
        real period, reference, delayed, difference;
        logic [15:0] word;
        for (int j = 0; j < EDGES + 8; j++) begin
            cycle_length[j] = NINT;
            step_for[j]     = 0;
            fine_for[j]     = FINE_OFFSET;
            word_of[j]      = 16'h00FF;
        end
        q = 16'h00FF;
        rst = 1'b1;
        #1;
        rst = 1'b0;
        edge_time[0] = 0.0;
        period = 1.0e6 / (N * 100.0);

        for (int k = 0; k < edges; k++) begin
            #4 clk_fb = 1'b1;
            #1;
            if (k + 1 < EDGES + 8) cycle_length[k + 1] = modulus;
            if (k + 1 < EDGES + 8) step_for[k + 1] = sign ? -coarse : coarse;
            fine_for[k]  = fine_dtc;
            fine_seen[k] = dco_fine;
            lock_seen[k] = lock_fb;

            // compare divider edge k with its delayed reference edge
            reference   = k * T_REF + phase;
            delayed     = reference + (fine_for[k] - FINE_OFFSET) * period / true_fine_gain;
            difference  = step_for[k] * period - 8.0 * (edge_time[k] - delayed)
                          + noise_lsb * TDC_LSB * $dist_normal(seed, 0, 1000) / 1000.0;
            residual[k] = (edge_time[k] - delayed) / period - step_for[k] / 8.0;
            word = tdc_word(difference);
            word_of[k] = closed ? word : 16'h00FF;
            error_seen[k] = $countones(word) - 8;
            if (k >= 1) q = word_of[k - 1];

            // next divider edge at the DCO period set on this edge
            if (closed)
                period = 1.0e6 / (N * 100.0 + (int'(dco_fine) - PRESET) * DCO_STEP);
            edge_time[k + 1] = edge_time[k] + cycle_length[k] * period;
            #5 clk_fb = 1'b0;
        end
    endtask

    initial begin
        real low, high, expected, gain;
        int first, settled, worst, moved;

        $display("test_loop_core: reset with no clock");
        #1 rst = 1'b1;
        #1;
        check((^{modulus, coarse, sign, fine_dtc, dco_fine, trim, trim_mode}) !== 1'bx,
              "every output known during reset");
        check(modulus == NINT && coarse == 0 && sign == 0 && fine_dtc == FINE_OFFSET &&
              dco_fine == PRESET, "reset values");
        rst = 1'b0;

        $display("test_loop_core: open-loop alignment at N = 30.55");
        run(1'b0, 0.0, 3000);
        low = 1.0e9;
        high = -1.0e9;
        for (int j = LEAD; j < 3000 - 4; j++) begin
            if (residual[j] < low) low = residual[j];
            if (residual[j] > high) high = residual[j];
        end
        expected = -LEAD * (N - NINT);
        $display("residual from edge %0d: %.6f to %.6f periods, start offset %.6f", LEAD,
                 low, high, expected);
        check((high - low) * FINE_GAIN < 2.0, "every edge cancelled to within one fine code");
        check((low - expected) * FINE_GAIN > -1.01 && (high - expected) * FINE_GAIN < 1.01,
              "constant start offset equals -LEAD * FRAC periods");
        check(fine_seen[2999] == PRESET, "dco_fine holds the preset at zero error");
        check(lock_seen[LEAD + 65] == 1'b0 && lock_seen[LEAD + 66] == 1'b1,
              "lock rises 64 comparisons after the first valid one");

        $display("test_loop_core: closed loop from a 6 ps phase step");
        run(1'b1, expected * 1.0e6 / (N * 100.0) + 6.0, 800);
        first = error_seen[LEAD];
        settled = 0;
        worst = 0;
        for (int j = 400; j < 800; j++)
            if ((error_seen[j] < 0 ? -error_seen[j] : error_seen[j]) > worst)
                worst = error_seen[j] < 0 ? -error_seen[j] : error_seen[j];
        for (int j = LEAD + 2; j < 800 && settled == 0; j++)
            if (lock_seen[j]) settled = j;
        $display("first error %0d LSB, dco_fine %0d then %0d, worst |error| after edge 400 %0d, lock at edge %0d",
                 first, fine_seen[LEAD + 4], fine_seen[799], worst, settled);
        check(first >= 4, "a divider edge 6 ps early reads at least +4 LSB");
        check(fine_seen[LEAD + 3] == PRESET, "no correction before edge j + 4");
        check(fine_seen[LEAD + 4] < PRESET, "the first correction, on edge j + 4, lowers dco_fine");
        check(worst <= 2, "error settles within 2 LSB");
        check(settled > 0 && lock_seen[799], "lock asserts and holds");

        $display("test_loop_core: TDC gain from the fine-code dither");
        noise_lsb = 0.5;
        fork
            run(1'b1, expected * 1.0e6 / (N * 100.0), 2000);
            begin
                repeat (200) @(posedge clk_fb);
                measure_tdc = 1'b1;
                wait (tdc_done);
                @(posedge clk_fb);
                measure_tdc = 1'b0;
            end
        join
        // fine LSB over the TDC LSB at the loop input
        gain = (1.0e6 / (N * 100.0) / true_fine_gain) / (TDC_LSB / 8.0) * 4096.0;
        $display("measured %0d, expected %.0f (2^-12 LSB per code)", tdc_gain_measured, gain);
        check(tdc_gain_measured > 0.8 * gain && tdc_gain_measured < 1.2 * gain,
              "TDC gain within 20%");

        $display("test_loop_core: DCO gain from a word step in lock");
        fork
            run(1'b1, expected * 1.0e6 / (N * 100.0), 2000);
            begin
                repeat (400) @(posedge clk_fb);
                measure_dco = 1'b1;
                wait (dco_done);
                @(posedge clk_fb);
                measure_dco = 1'b0;
            end
        join
        gain = 100.0 / DCO_STEP * 16.0;
        $display("measured %0d, expected %.0f (2^-4 codes per unit N)", dco_gain_measured, gain);
        check(dco_gain_measured > 0.9 * gain && dco_gain_measured < 1.1 * gain,
              "DCO gain within 10%");

        $display("test_loop_core: LMS of the fine-DTC gain");
        true_fine_gain = 1720.0;
        noise_lsb = 0.5;
        fork
            run(1'b1, expected * 1.0e6 / (N * 100.0), EDGES);
            begin
                repeat (100) @(posedge clk_fb);
                lms_load = 1'b0;
                lms_run  = 1'b1;
            end
        join
        $display("fine gain %.2f, branch gains %.2f and %.2f codes per period, true %.0f",
                 fine_gain / 16.0, gain_pos / 16.0, gain_neg / 16.0, true_fine_gain);
        check(fine_gain / 16.0 > 1690.0 && fine_gain / 16.0 < 1750.0,
              "fine gain moves from 1640 to within 30 codes of 1720");
        check(gain_pos / 16.0 > 1690.0 && gain_pos / 16.0 < 1750.0 &&
              gain_neg / 16.0 > 1690.0 && gain_neg / 16.0 < 1750.0,
              "branch gains follow it, since the bench's coarse step is exact");
        check(!lms_failed, "no LMS failure");
        check(lms_settled, "settled over the last window");
        lms_run  = 1'b0;
        lms_load = 1'b1;
        true_fine_gain = FINE_GAIN;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_loop_core failed");
        $finish(0);
    end

endmodule
