// Loop core bench

`timescale 1ns/1ps

module test_loop_core #(
    parameter int MOD_AHEAD    = 1,
    parameter int COARSE_AHEAD = 1,
    parameter int FINE_AHEAD   = 0
);

    localparam int  NINT        = 30;
    localparam int  FRAC        = 'h8CCCCD;   // N = 30.55
    localparam int  FINE_GAIN   = 1640;
    localparam int  FINE_OFFSET = 32;
    localparam int  PRESET      = 256;
    localparam int  EDGES       = 3000;
    localparam real N           = NINT + FRAC / 16777216.0;
    localparam real T_REF       = 10000.0;    // ps
    localparam real DCO_STEP    = 0.1;        // MHz per fine code
    localparam real TDC_LSB     = 11.0;       // ps at the TDC input
    localparam int  CODE_AHEAD  = COARSE_AHEAD > FINE_AHEAD ? COARSE_AHEAD : FINE_AHEAD;
    localparam int  LEAD        = (MOD_AHEAD > CODE_AHEAD ? MOD_AHEAD : CODE_AHEAD) + 1;

    logic        clk_fb = 1'b0;
    logic        rst;
    logic [15:0] q = 16'h00FF;
    logic [5:0]  modulus;
    logic [3:0]  coarse;
    logic        sign, bias_en, lock;
    logic [1:0]  trim;
    logic [8:0]  fine_dtc, dco_fine;
    logic [4:0]  band;

    int passed = 0;
    int failed = 0;

    // divider and code history, indexed by divider edge
    int  cycle_length [EDGES + 8];
    int  step_for     [EDGES + 8];
    int  fine_for     [EDGES + 8];
    real edge_time    [EDGES + 8];
    real residual     [EDGES + 8];
    int  error_seen   [EDGES + 8];
    int  fine_seen    [EDGES + 8];
    bit  lock_seen    [EDGES + 8];

    loop_core #(
        .NINT(NINT), .FRAC(FRAC), .BAND(21), .DCO_FINE_PRESET(PRESET),
        .FINE_GAIN(FINE_GAIN), .FINE_OFFSET(FINE_OFFSET), .KP(1792), .KI(48),
        .LOOP_SIGN(-1), .TRIM(2), .LOCK_COUNT(64),
        .MOD_AHEAD(MOD_AHEAD), .COARSE_AHEAD(COARSE_AHEAD), .FINE_AHEAD(FINE_AHEAD)
    ) dut (
        .clk_fb(clk_fb), .rst(rst), .q(q), .modulus(modulus), .coarse(coarse), .sign(sign),
        .trim(trim), .fine_dtc(fine_dtc), .band(band), .dco_fine(dco_fine),
        .bias_en(bias_en), .lock(lock)
    );

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    function automatic bit outputs_known();
        // Icarus 13 misreads $isunknown on a concatenation, so reduce it instead
        return (^{modulus, coarse, sign, trim, fine_dtc, band, dco_fine, bias_en, lock}) !== 1'bx;
    endfunction

    // thermometer word for a time difference at the TDC
    function automatic logic [15:0] tdc_word(input real difference);
        logic [15:0] word;
        for (int i = 0; i < 16; i++)
            word[i] = difference > (i - 8) * TDC_LSB;
        return word;
    endfunction

    // Run the behavioural divider, TADR, fine DTC and TDC around the core.
    // Every divider edge k is also clk_fb edge k. In open loop the TDC word
    // stays at zero error and the DCO period stays fixed.
    task automatic run(input bit closed, input real phase, input int edges);
        real period, reference, delayed, difference;
        logic [15:0] word;
        for (int j = 0; j < EDGES + 8; j++) begin
            cycle_length[j] = NINT;
            step_for[j]     = 0;
            fine_for[j]     = FINE_OFFSET;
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
            if (k + MOD_AHEAD < EDGES + 8) cycle_length[k + MOD_AHEAD] = modulus;
            if (k + COARSE_AHEAD < EDGES + 8) step_for[k + COARSE_AHEAD] = sign ? -coarse : coarse;
            if (k + FINE_AHEAD < EDGES + 8) fine_for[k + FINE_AHEAD] = fine_dtc;
            fine_seen[k]  = dco_fine;
            lock_seen[k]  = lock;

            // compare divider edge k with its delayed reference edge
            reference   = k * T_REF + phase;
            delayed     = reference + (fine_for[k] - FINE_OFFSET) * period / FINE_GAIN;
            difference  = step_for[k] * period - 8.0 * (edge_time[k] - delayed);
            residual[k] = (edge_time[k] - delayed) / period - step_for[k] / 8.0;
            if (closed)
                q = tdc_word(difference);
            word = tdc_word(difference);
            error_seen[k] = $countones(word) - 8;

            // next divider edge at the DCO period set on this edge
            if (closed)
                period = 1.0e6 / (N * 100.0 + (int'(dco_fine) - PRESET) * DCO_STEP);
            edge_time[k + 1] = edge_time[k] + cycle_length[k] * period;
            #5 clk_fb = 1'b0;
        end
    endtask

    initial begin
        real low, high, expected;
        int first, settled, worst;

        $display("test_loop_core: alignment MOD_AHEAD %0d, COARSE_AHEAD %0d, FINE_AHEAD %0d",
                 MOD_AHEAD, COARSE_AHEAD, FINE_AHEAD);

        $display("test_loop_core: reset with no clock");
        #1 rst = 1'b1;
        #1;
        check(outputs_known(), "every output known during reset");
        check(modulus == NINT && coarse == 0 && sign == 0 && fine_dtc == FINE_OFFSET &&
              dco_fine == PRESET && band == 21 && trim == 2 && bias_en && !lock,
              "reset values are the presets");
        rst = 1'b0;
        #1;
        check(outputs_known(), "every output known after release");

        $display("test_loop_core: open-loop alignment");
        run(1'b0, 0.0, EDGES);
        low = 1.0e9;
        high = -1.0e9;
        for (int j = LEAD; j < EDGES - 4; j++) begin
            if (residual[j] < low) low = residual[j];
            if (residual[j] > high) high = residual[j];
        end
        expected = -LEAD * (N - NINT);
        $display("residual from edge %0d: %.6f to %.6f periods, start offset %.6f", LEAD,
                 low, high, expected);
        check((high - low) * FINE_GAIN < 2.0, "every edge cancelled to within one fine code");
        check((low - expected) * FINE_GAIN > -1.01 && (high - expected) * FINE_GAIN < 1.01,
              "constant start offset equals -LEAD * FRAC periods");
        check(fine_seen[EDGES - 1] == PRESET, "dco_fine holds the preset at zero error");
        check(lock_seen[LEAD + 63] == 1'b0 && lock_seen[LEAD + 64] == 1'b1, "lock rises 64 edges after the warm-up");
        check(outputs_known(), "every output known at the end");

        $display("test_loop_core: closed loop from a 6 ps phase step");
        run(1'b1, expected * 1.0e6 / (N * 100.0) + 6.0, 600);
        first = error_seen[LEAD];
        settled = 0;
        worst = 0;
        for (int j = 300; j < 600; j++)
            if ((error_seen[j] < 0 ? -error_seen[j] : error_seen[j]) > worst)
                worst = error_seen[j] < 0 ? -error_seen[j] : error_seen[j];
        for (int j = LEAD + 2; j < 600 && settled == 0; j++)
            if (lock_seen[j]) settled = j;
        $display("first error %0d LSB, dco_fine %0d then %0d, worst |error| after edge 300 %0d, lock at edge %0d",
                 first, fine_seen[LEAD + 1], fine_seen[599], worst, settled);
        check(first >= 4, "a divider edge 6 ps early reads at least +4 LSB");
        check(fine_seen[LEAD] == PRESET, "no correction before the first modulated edge");
        check(fine_seen[LEAD + 1] < PRESET, "the first correction lowers dco_fine");
        check(worst <= 2, "error settles within 2 LSB");
        check(settled > 0 && lock_seen[599], "lock asserts and holds");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_loop_core failed");
        $finish(0);
    end

endmodule
