// Co-simulated arkspread logic

`timescale 1ns/1ps

// The ports are matched to the d_cosim node lists in declaration order, MSB first:
//   in_bits   [24] rst, [23] clk_fb, [22] ref_clk, [21:6] q[15:0], [5:0] ramp_time[5:0]
//   out_high  [16] lock, [15] lol, [14] bias_en_n, [13:9] band_n[4:0], [8:0] dco_fine_n[8:0]
//   out_low   [24:16] fine_dtc_n[8:0], [15:12] trim_n[3:0], [11] trim_mode_n, [10] sign_n,
//             [9:6] coarse_n[3:0], [5:0] modulus_n[5:0]
// ngspice's Icarus bridge keeps 32 bits a port, so the output is split in two.
// Every block control leaves inverted, because a kit inverter restores it at
// its block. lock and lol leave true.
//
// The wrapper is bench code. It resets the logic at the deck's first event and
// then deposits the parameters below straight into the register block, and the
// sequencer and the clk_fb side in the state that a preset start reaches in
// ACQUIRE. Writing them over APB and waiting for the sequencer would cost about
// 28 reference cycles of transistor time before the loop runs, and holding the
// logic in reset would turn the bias, and so the DCO, off while the deck starts.
// The deposits are the values that those writes would leave. While it resets,
// the wrapper reports the bias on and the preset band, DCO word and trim, so the
// blocks see those controls step once, from the operating point to the presets.
module cosim_top #(
    parameter int NINT            = 30,
    parameter int FRAC            = 'h800000,
    parameter int BAND            = 16,
    parameter int DCO_FINE_PRESET = 256,
    parameter int DCO_FINE_FRACTION = 0,    // 1/256 of a code, fed forward
    parameter int FINE_GAIN       = 1640,
    parameter int GAIN_POS        = FINE_GAIN,
    parameter int GAIN_NEG        = FINE_GAIN,
    parameter int FINE_OFFSET     = 32,
    parameter int KP              = 1792,
    parameter int KI              = 48,
    parameter int LOOP_SIGN       = -1,
    parameter int TRIM            = 8,
    parameter int LOCK_COUNT      = 64
) (
    input  logic [24:0] in_bits,
    output logic [16:0] out_high,
    output logic [24:0] out_low
);

    logic        rst_pin, clk_fb, ref_clk;
    logic [15:0] q;
    logic [5:0]  ramp_time;
    logic        logic_rst;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr;
    logic        bias_en, trim_mode, sign, lock, lol;
    logic [4:0]  band;
    logic [8:0]  dco_fine, fine_dtc;
    logic [3:0]  trim, coarse;
    logic [5:0]  modulus;
    logic        configured = 1'b0;

    assign {rst_pin, clk_fb, ref_clk, q, ramp_time} = in_bits;

    arkspread_logic dut (
        .rst(logic_rst), .ref_clk(ref_clk), .clk_fb(clk_fb), .q(q), .ramp_time(ramp_time),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .bias_en(bias_en), .band(band),
        .dco_fine(dco_fine), .fine_dtc(fine_dtc), .trim(trim), .trim_mode(trim_mode), .sign(sign),
        .coarse(coarse), .modulus(modulus), .lock(lock), .lol(lol)
    );

    assign out_high = logic_rst ? {lock, lol, 1'b0, ~5'(BAND), ~9'(DCO_FINE_PRESET)}
                                : {lock, lol, ~bias_en, ~band, ~dco_fine};
    assign out_low  = {~fine_dtc, logic_rst ? ~4'(TRIM) : ~trim, ~trim_mode, ~sign, ~coarse, ~modulus};

    // check the presets as the register block would
    initial begin
        if (LOCK_COUNT < 16 || LOCK_COUNT > 1023)
            $fatal(1, "cosim_top: LOCK_COUNT %0d is outside 16 to 1023", LOCK_COUNT);
        if (BAND < 0 || BAND > 31 || TRIM < 0 || TRIM > 15 || DCO_FINE_PRESET < 0 ||
            DCO_FINE_PRESET > 511 || FINE_OFFSET < 0 || FINE_OFFSET > 511 ||
            DCO_FINE_FRACTION < 0 || DCO_FINE_FRACTION > 255)
            $fatal(1, "cosim_top: a preset code is out of range");
    end

    // reset, then the preset start
    initial begin
        logic_rst = 1'b1;
        wait (rst_pin === 1'b1);
        #0.1 logic_rst = 1'b0;

        // registers
        dut.registers.enable        = 1'b1;
        dut.registers.preset_start  = 1'b1;
        dut.registers.bias_wait     = 8'd0;
        dut.registers.word          = 30'(32'(NINT) << 24 | 32'(FRAC));
        dut.registers.kp_acquire    = 16'(KP);
        dut.registers.ki_acquire    = 16'(KI);
        dut.registers.fine_gain     = 16'(FINE_GAIN * 16);
        dut.registers.fine_offset   = 9'(FINE_OFFSET);
        dut.registers.gain_pos      = 16'(GAIN_POS * 16);
        dut.registers.gain_neg      = 16'(GAIN_NEG * 16);
        dut.registers.preset_band   = 5'(BAND);
        dut.registers.preset_trim   = 4'(TRIM);
        dut.registers.preset_fine   = 9'(DCO_FINE_PRESET);
        dut.registers.loop_sign     = LOOP_SIGN < 0;
        dut.registers.lock_count    = 10'(LOCK_COUNT);
        dut.registers.search_margin = 8'd4;
        #0;

        // sequencer in ACQUIRE
        dut.steps.state       = dut.steps.ACQUIRE;
        dut.steps.preset_mode = 1'b1;
        dut.steps.bias_en     = 1'b1;
        dut.steps.band        = 5'(BAND);
        dut.steps.trim        = 4'(TRIM);
        dut.steps.loop_run    = 1'b1;
        dut.steps.lms_load    = 1'b1;
        dut.steps.normalize   = 1'b0;
        dut.band              = 5'(BAND);
        #0;

        // settings and sequencer levels already across to clk_fb
        dut.settings_cross.held        = dut.settings_ref;
        dut.settings_cross.target_word = dut.settings_ref;
        dut.configured                 = 1'b1;
        #0;
        dut.levels_to_fb.first  = dut.levels_to_fb.level;
        dut.levels_to_fb.synced = dut.levels_to_fb.level;

        // DCO word at its preset and fraction from the first clk_fb edge
        // The fraction rides on the feed-forward, which enters the level beside the preset,
        // because the integral is cleared until the filter's warm-up ends, and the DCO would run
        // a fraction of a code off for the first comparisons.
        force dut.core.filter.feed_forward = 24'(DCO_FINE_FRACTION) <<< 4;
        dut.core.filter.offset   = (36'(DCO_FINE_PRESET) <<< 20) + (36'(DCO_FINE_FRACTION) <<< 12);
        dut.core.filter.dco_fine = 9'(DCO_FINE_PRESET);
        configured = 1'b1;
    end

endmodule
