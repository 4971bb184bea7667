// Loop logic with a behavioural divider
`timescale 1ps/1ps

module behavioural_top #(
    parameter int NINT            = 30,
    parameter int FRAC            = 'h800000,
    parameter int BAND            = 16,
    parameter int DCO_FINE_PRESET = 256,
    parameter int DCO_FINE_FRACTION = 0,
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
    input  logic [25:0] in_bits,
    output logic [16:0] out_high,
    output logic [24:0] out_low,
    output logic [0:0]  out_div
);
    // in_bits: [25] the oscillator's event clock, [24:0] as cosim_top; out_div: divider output
    cosim_top #(
        .NINT(NINT), .FRAC(FRAC), .BAND(BAND), .DCO_FINE_PRESET(DCO_FINE_PRESET),
        .DCO_FINE_FRACTION(DCO_FINE_FRACTION),
        .FINE_GAIN(FINE_GAIN), .GAIN_POS(GAIN_POS), .GAIN_NEG(GAIN_NEG), .FINE_OFFSET(FINE_OFFSET), .KP(KP), .KI(KI),
        .LOOP_SIGN(LOOP_SIGN), .TRIM(TRIM), .LOCK_COUNT(LOCK_COUNT)
    ) logic_top (
        .in_bits  (in_bits[24:0]),
        .out_high (out_high),
        .out_low  (out_low)
    );

    // the divider takes the true modulus, the complement of the bridge bits
    divider_model divider (
        .in_bits  ({in_bits[25], ~out_low[5:0]}),
        .out_bits (out_div)
    );
endmodule
