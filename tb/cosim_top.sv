// Co-simulated loop logic

`timescale 1ns/1ps

// The ports are matched to the d_cosim node lists in declaration order,
// MSB first, so {out_high, out_low} is one 38-bit word:
//   in_bits   [17] rst, [16] clk_fb, [15:0] q[15:0]
//   out_high  [15] lock, [14] bias_en_n, [13:9] band_n[4:0], [8:0] dco_fine_n[8:0]
//   out_low   [21:13] fine_dtc_n[8:0], [12:11] trim_n[1:0], [10] sign_n,
//             [9:6] coarse_n[3:0], [5:0] modulus_n[5:0]
// The output is split in two because ngspice's Icarus bridge keeps 32 bits
// a port, and a wider port stalls the run. Every control leaves inverted,
// since a kit inverter restores it at its block, and lock stays true.
module cosim_top #(
    parameter int NINT            = 30,
    parameter int FRAC            = 'h800000,
    parameter int BAND            = 16,
    parameter int DCO_FINE_PRESET = 256,
    parameter int FINE_GAIN       = 1640,
    parameter int GAIN_POS        = FINE_GAIN,
    parameter int GAIN_NEG        = FINE_GAIN,
    parameter int FINE_OFFSET     = 32,
    parameter int KP              = 1792,
    parameter int KI              = 48,
    parameter int LOOP_SIGN       = -1,
    parameter int TRIM            = 2,
    parameter int LOCK_COUNT      = 64,
    parameter int MOD_AHEAD       = 1,
    parameter int COARSE_AHEAD    = 1,
    parameter int FINE_AHEAD      = 0
) (
    input  logic [17:0] in_bits,
    output logic [15:0] out_high,
    output logic [21:0] out_low
);

    logic [5:0] modulus;
    logic [3:0] coarse;
    logic       sign, bias_en, lock;
    logic [1:0] trim;
    logic [8:0] fine_dtc, dco_fine;
    logic [4:0] band;

    loop_core #(
        .NINT(NINT), .FRAC(FRAC), .BAND(BAND), .DCO_FINE_PRESET(DCO_FINE_PRESET),
        .FINE_GAIN(FINE_GAIN), .GAIN_POS(GAIN_POS), .GAIN_NEG(GAIN_NEG), .FINE_OFFSET(FINE_OFFSET), .KP(KP), .KI(KI),
        .LOOP_SIGN(LOOP_SIGN), .TRIM(TRIM), .LOCK_COUNT(LOCK_COUNT),
        .MOD_AHEAD(MOD_AHEAD), .COARSE_AHEAD(COARSE_AHEAD), .FINE_AHEAD(FINE_AHEAD)
    ) core (
        .clk_fb   (in_bits[16]),
        .rst      (in_bits[17]),
        .q        (in_bits[15:0]),
        .modulus  (modulus),
        .coarse   (coarse),
        .sign     (sign),
        .trim     (trim),
        .fine_dtc (fine_dtc),
        .band     (band),
        .dco_fine (dco_fine),
        .bias_en  (bias_en),
        .lock     (lock)
    );

    // Present the reset state while rst is high, so every control is defined from the first
    // event even when rst is high from time zero and the flops never see its edge.
    localparam logic [8:0] FINE_RESET = 9'(FINE_OFFSET < 0 ? 0 : FINE_OFFSET > 511 ? 511 : FINE_OFFSET);
    localparam logic [8:0] DCO_RESET  = 9'(DCO_FINE_PRESET < 0 ? 0 : DCO_FINE_PRESET > 511 ? 511 : DCO_FINE_PRESET);
    assign out_high = in_bits[17] ? {1'b0, 1'b0, ~5'(BAND), ~DCO_RESET}
                                  : {lock, ~bias_en, ~band, ~dco_fine};
    assign out_low  = in_bits[17] ? {~FINE_RESET, ~2'(TRIM), 1'b1, 4'hf, ~6'(NINT)}
                                  : {~fine_dtc, ~trim, ~sign, ~coarse, ~modulus};

endmodule
