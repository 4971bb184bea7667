// Whole-logic start-up bench

`timescale 1ns/1ps

module test_sequencer;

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

    // behavioural DCO, divider and ramp timing
    real band_low_ghz  = 2.90;
    real band_step_ghz = 0.008;
    real fine_step_ghz = 0.0002;
    real crossing_base = 0.5;   // half DCO periods at trim code 0
    real crossing_step = 0.4;
    bit  dco_alive = 1'b0;

    int passed = 0;
    int failed = 0;

    arkspread_logic dut (
        .rst(rst), .ref_clk(ref_clk), .clk_fb(clk_fb), .q(q), .ramp_time(ramp_time),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .bias_en(bias_en), .band(band),
        .dco_fine(dco_fine), .fine_dtc(fine_dtc), .trim(trim), .trim_mode(trim_mode), .sign(sign),
        .coarse(coarse), .modulus(modulus), .lock(lock), .lol(lol)
    );

    always #5 ref_clk = ~ref_clk;

    function automatic real dco_ghz();
        return band_low_ghz + band * band_step_ghz + (int'(dco_fine) - 256) * fine_step_ghz;
    endfunction

    // divider output, high for half the cycle
    always begin
        if (dco_alive && bias_en) begin
            #(modulus / dco_ghz() / 2.0) clk_fb = 1'b1;
            #(modulus / dco_ghz() / 2.0) clk_fb = 1'b0;
        end else begin
            #1;
        end
    end

    always_comb
        for (int i = 0; i < 6; i++)
            ramp_time[i] = crossing_base + crossing_step * trim <= i;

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
                       output logic [31:0] read, output logic error);
        @(negedge ref_clk);
        psel   = 1'b1;
        pwrite = write;
        paddr  = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        read  = prdata;
        error = pslverr;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data, output logic error);
        logic [31:0] unused;
        apb(1'b1, address, data, unused, error);
    endtask

    function automatic logic [31:0] read_now(input logic [7:0] address);
        return dut.registers.prdata;
    endfunction

    task automatic read(input logic [7:0] address, output logic [31:0] value);
        logic error;
        apb(1'b0, address, 32'd0, value, error);
    endtask

    task automatic restart(input bit alive);
        dco_alive = alive;
        rst = 1'b1;
        #20;
        rst = 1'b0;
        #20;
    endtask

    // run until the sequencer settles in LOCKED or FAILED, or the limit passes
    task automatic wait_end(input int limit_cycles, output logic [31:0] status);
        int cycles = 0;
        do begin
            repeat (64) @(posedge ref_clk);
            cycles += 64;
            read(8'h40, status);
        end while (status[3:0] != 4'd10 && status[3:0] != 4'd15 && cycles < limit_cycles);
    endtask

    task automatic search_case(input real low_ghz, input int expected_band, input int expected_failure);
        logic [31:0] status;
        logic error;
        band_low_ghz = low_ghz;
        crossing_base = 0.5;
        restart(1'b1);
        write(8'h00, 32'h0000_0201, error);
        while (dut.steps.state != 4'd4 && dut.steps.state != 4'd15) @(posedge ref_clk);
        read(8'h40, status);
        if (expected_failure == 0)
            check(status[3:0] == 4'd4 && band == 5'(expected_band),
                  $sformatf("band from %.3f GHz: %0d, expected %0d (state %0d)", low_ghz, band,
                            expected_band, status[3:0]));
        else
            check(status[3:0] == 4'd15 && status[7:4] == 4'(expected_failure),
                  $sformatf("bands from %.3f GHz: failure %0d, expected %0d", low_ghz, status[7:4],
                            expected_failure));
    endtask

    initial begin
        logic [31:0] value, status;
        logic        error;
        int          cycles;

        $display("test_sequencer: out-of-range writes are refused");
        restart(1'b0);
        write(8'h04, 32'h2000_0000, error);
        read(8'h04, value);
        check(error && value == 32'h1E80_0000, "N = 32 refused, word kept");
        write(8'h24, 32'd8, error);
        read(8'h24, value);
        check(error && value[9:0] == 10'd64, "lock count 8 refused");
        read(8'h40, value);
        check(value[10], "status shows the refused write");
        write(8'h24, 32'h0004_0010, error);
        read(8'h24, value);
        check(!error && value[9:0] == 10'd16, "lock count 16 accepted");
        write(8'h28, 32'h0000_0014, error);
        check(error, "trim rule with the early bit after the late bit refused");

        $display("test_sequencer: a DCO that never oscillates");
        restart(1'b0);
        write(8'h00, 32'h0000_0201, error);
        wait_end(4000, status);
        check(status[3:0] == 4'd15 && status[7:4] == 4'd1,
              $sformatf("failure 1 (no clk_fb), state %0d failure %0d", status[3:0], status[7:4]));
        check(!lock && !dut.steps.loop_run, "no lock and the loop stays open");

        // Bands 16 MHz apart here, so that the nearer band is nearer by more
        // than the count's own error of 4 MHz.
        $display("test_sequencer: band search");
        band_step_ghz = 0.016;
        search_case(2.902, 9, 0);
        search_case(2.893, 10, 0);
        search_case(3.049, 0, 0);
        search_case(2.555, 31, 0);
        search_case(3.100, 0, 3);
        search_case(2.500, 0, 4);
        band_step_ghz = 0.008;

        $display("test_sequencer: clk_fb stops during the band search");
        band_low_ghz = 2.9;
        restart(1'b1);
        write(8'h00, 32'h0000_0201, error);
        while (dut.steps.state != 4'd3) @(posedge ref_clk);
        repeat (1000) @(posedge ref_clk);
        dco_alive = 1'b0;
        wait_end(20000, status);
        check(status[3:0] == 4'd15 && (status[7:4] == 4'd2 || status[7:4] == 4'd12),
              $sformatf("fails with code %0d", status[7:4]));

        $display("test_sequencer: ramp trim");
        crossing_base = 0.5;
        crossing_step = 0.4;
        restart(1'b1);
        write(8'h00, 32'h0000_0201, error);
        while (dut.steps.state != 4'd5 && dut.steps.state != 4'd15) @(posedge ref_clk);
        check(dut.steps.state == 4'd5 && dut.steps.trim == 4'd2 && !dut.steps.trim_mode,
              $sformatf("first code inside the window is 2 (%0d)", dut.steps.trim));
        repeat (4) @(posedge clk_fb);
        check(trim == 4'd2 && !trim_mode, "trim pins follow on clk_fb");

        crossing_base = 0.2;
        crossing_step = 0.0;
        restart(1'b1);
        write(8'h00, 32'h0000_0201, error);
        wait_end(20000, status);
        check(status[3:0] == 4'd15 && status[7:4] == 4'd5,
              $sformatf("no code qualifies: failure %0d", status[7:4]));

        $display("test_sequencer: preset start");
        crossing_base = 0.5;
        crossing_step = 0.4;
        restart(1'b1);
        write(8'h24, 32'h0004_0010, error);
        write(8'h00, 32'h0000_0003, error);
        wait_end(4000, status);
        check(status[3:0] == 4'd10 && lock && !lol, $sformatf("locked from presets (state %0d)", status[3:0]));
        check(band == 5'd16 && trim == 4'd8, "preset band and trim");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_sequencer failed");
        $finish(0);
    end

endmodule
