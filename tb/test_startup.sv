// Whole-logic cold start around a behavioural loop

`timescale 1ns/1ps

module test_startup #(
    parameter int TRUE_FINE_GAIN = 1700,  // above twice the preset of 1640 the calibration fails
    parameter int TDC_PERCENT    = 100    // TDC LSB against 11 ps
);

    localparam real T_REF        = 10.0;     // ns
    localparam real TDC_LSB      = 0.011 * TDC_PERCENT / 100.0;   // ns at the TDC input
    localparam int  FINE_OFFSET  = 32;

    logic        rst;
    logic        ref_clk = 1'b0, clk_fb = 1'b0;
    logic [15:0] q = 16'h00FF;
    logic [5:0]  ramp_time;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, bias_en, trim_mode, sign, lock, lol;
    logic [4:0]  band;
    logic [8:0]  dco_fine, fine_dtc;
    logic [3:0]  trim, coarse;
    logic [5:0]  modulus;

    // behavioural DCO, TADR, fine DTC and TDC
    real band_low_ghz   = 2.90;
    real band_step_ghz  = 0.008;
    real fine_step_ghz  = 0.000183;
    real true_fine_gain = TRUE_FINE_GAIN;   // codes per DCO period, against a preset of 1640
    real noise_lsb      = 0.5;
    int  seed           = 11;

    int passed = 0;
    int failed = 0;

    arkspread_logic dut (
        .rst(rst), .ref_clk(ref_clk), .clk_fb(clk_fb), .q(q), .ramp_time(ramp_time),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .bias_en(bias_en), .band(band),
        .dco_fine(dco_fine), .fine_dtc(fine_dtc), .trim(trim), .trim_mode(trim_mode), .sign(sign),
        .coarse(coarse), .modulus(modulus), .lock(lock), .lol(lol)
    );

    bit ref_on = 1'b1;

    always #(T_REF / 2.0) if (ref_on) ref_clk = ~ref_clk;

    // crossing in half DCO periods falls by 0.4 a code from 0.5, so code 2 is the first inside
    always_comb
        for (int i = 0; i < 6; i++)
            ramp_time[i] = 0.5 + 0.4 * trim <= i;

    function automatic real period_ns();
        return 1.0 / (band_low_ghz + band * band_step_ghz + (int'(dco_fine) - 256) * fine_step_ghz);
    endfunction

    function automatic logic [15:0] tdc_word(input real difference);
        logic [15:0] word;
        for (int i = 0; i < 16; i++)
            word[i] = difference > (i - 8) * TDC_LSB;
        return word;
    endfunction

    // Divider edges, comparisons and the retimed TDC word. The modulus read
    // after edge k - 1 sets the interval from edge k to k + 1, the coarse code
    // read after edge k - 1 and the fine code read after edge k serve
    // comparison k, and the TDC word of comparison k reaches q after edge k + 1.
    initial begin
        real edge_time, period, reference, delayed, difference;
        int  length_next, length_now, step_now, step_next, fine_now, pair;
        logic [15:0] word_before;
        length_next = 30;
        step_next   = 0;
        word_before = 16'h00FF;
        wait (rst === 1'b0 && bias_en === 1'b1);
        edge_time = $realtime + 1.0;
        forever begin
            #(edge_time - $realtime) clk_fb = 1'b1;
            #0.5;
            length_now  = length_next;
            length_next = modulus;
            step_now    = step_next;
            step_next   = sign ? -int'(coarse) : int'(coarse);
            fine_now    = fine_dtc;
            period      = period_ns();

            // The PFD pairs each divider edge with one reference edge, so a
            // frequency error keeps the sign of the phase error. Pair with the
            // nearest edge while the loop is open.
            if (!dut.core.ready)
                pair = $rtoi($floor(edge_time / T_REF + 0.5));
            else
                pair++;
            reference  = pair * T_REF;
            delayed    = reference + (fine_now - FINE_OFFSET) * period / true_fine_gain;
            difference = step_now * period - 8.0 * (edge_time - delayed)
                         + noise_lsb * TDC_LSB * $dist_normal(seed, 0, 1000) / 1000.0;
            q           = word_before;
            word_before = tdc_word(difference);

            edge_time = edge_time + length_now * period;
            #(length_now * period / 2.0 - 0.5) clk_fb = 1'b0;
        end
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

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read);
        @(negedge ref_clk);
        psel   = 1'b1;
        pwrite = write;
        paddr  = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        read = prdata;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        logic [31:0] status, measured, search, fine_lms, branch_lms;
        logic [3:0]  last_state;
        real         start, ratio, stopped;
        int          worst, ends, lost;
        logic [29:0] lowest;
        real         depth;

        rst = 1'b1;
        #20 rst = 1'b0;
        #20;
        $display("test_startup: cold start at N = 30.5, true fine-DTC gain %0d, TDC LSB %.1f ps",
                 TRUE_FINE_GAIN, TDC_LSB * 1000.0);

        // write the presets of this bench's fine DTC, 1640 codes a period
        apb(1'b1, 8'h18, 32'h0020_6680, status);
        apb(1'b1, 8'h1C, 32'h6680_6680, status);
        apb(1'b1, 8'h2C, {16'd542, 16'd6324}, status);
        apb(1'b1, 8'h00, 32'h0000_0201, status);
        start = $realtime;
        last_state = 4'd0;
        do begin
            @(posedge ref_clk);
            if (dut.steps.state != last_state) begin
                last_state = dut.steps.state;
                $display("  %8.2f us  state %0d", ($realtime - start) / 1000.0, last_state);
            end
        end while (last_state != 4'd10 && last_state != 4'd15 && $realtime - start < 600000.0);
        check(last_state == 4'd10 || last_state == 4'd15, "the sequencer ends in LOCKED or FAILED");
        repeat (200) @(posedge ref_clk);

        apb(1'b0, 8'h40, 0, status);
        apb(1'b0, 8'h48, 0, measured);
        apb(1'b0, 8'h4C, 0, search);
        apb(1'b0, 8'h50, 0, fine_lms);
        apb(1'b0, 8'h54, 0, branch_lms);
        $display("cold start %.1f us, state %0d, failure %0d, band %0d, trim %0d",
                 ($realtime - start) / 1000.0, status[3:0], status[7:4], band, trim);
        $display("measured DCO gain %0d, TDC gain %0d, fine gain %.1f, branch gains %.1f and %.1f",
                 measured[15:0], measured[31:16], fine_lms[15:0] / 16.0, branch_lms[31:16] / 16.0,
                 branch_lms[15:0] / 16.0);
        // beyond twice the preset of 1640 no LMS range reaches the gain
        if (TRUE_FINE_GAIN > 3280) begin
            check(status[3:0] == 4'd15 && (status[7:4] == 4'd9 || status[7:4] == 4'd10) && !lock,
                  $sformatf("calibration fails with code %0d and no lock flag", status[7:4]));
            $display("%0d passed, %0d failed", passed, failed);
            if (failed != 0) $fatal(1, "test_startup failed");
            $finish(0);
        end
        check(status[3:0] == 4'd10 && lock && !lol, "reaches LOCKED with lock and no lol");
        // 18 and 19 lie 6 and 2 MHz from 3.05 GHz, inside the count's own error
        check(band == 5'd18 || band == 5'd19, "band 18 or 19, the two that bracket 3.05 GHz");
        check(trim == 4'd2, "trim code 2");
        ratio = measured[15:0] / (16.0 / fine_step_ghz * 0.1);
        check(ratio > 0.9 && ratio < 1.1, $sformatf("DCO gain within 10%% (%.3f)", ratio));
        ratio = measured[31:16] / ((1.0 / 3.05 / true_fine_gain) / (TDC_LSB / 8.0) * 4096.0);
        check(ratio > 0.8 && ratio < 1.2, $sformatf("TDC gain within 20%% (%.3f)", ratio));
        ratio = fine_lms[15:0] / 16.0 / true_fine_gain;
        check(ratio > 0.98 && ratio < 1.02, $sformatf("LMS fine gain within 2%% of the true gain (%.3f)", ratio));

        check(($realtime - start) / 1000.0 < 250.0, "lock flag within 250 us of enable");

        $display("test_startup: spread on for two triangles");
        apb(1'b1, 8'h00, 32'h0000_0205, status);
        worst = 0;
        ends = 0;
        lost = 0;
        lowest = '1;
        for (int k = 0; k < 6400; k++) begin
            @(posedge clk_fb);
            if (dut.core.ready && (dut.error > worst || -dut.error > worst))
                worst = dut.error > 0 ? dut.error : -dut.error;
            if (dco_fine == 0 || dco_fine == 511) ends++;
            if (!lock || lol) lost++;
            if (dut.core.word_used < lowest) lowest = dut.core.word_used;
        end
        depth = (30'h1E80_0000 - lowest) / 16777216.0;
        $display("spread depth %.5f in N (0.5%% of 30.5 is 0.1525)", depth);
        check(depth > 0.150 && depth < 0.155, "triangle reaches 0.5% down");
        $display("largest |error| %0d LSB, %0d cycles at a fine-word end, %0d cycles without lock",
                 worst, ends, lost);
        check(lost == 0 && worst <= 4, "lock holds through the spread with the feed-forward");
        check(ends == 0, "the fine word stays off its ends");

        $display("test_startup: reference stops");
        ref_on = 1'b0;
        stopped = $realtime;
        while (!lol && $realtime - stopped < 5000.0) @(posedge clk_fb);
        $display("lol %0d after %.0f ns", lol, $realtime - stopped);
        check(lol && $realtime - stopped < 1000.0, "lol within 1 us of the last reference edge");
        ref_on = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_startup failed");
        $finish(0);
    end

endmodule
