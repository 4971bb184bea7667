// Behavioural DCO
`include "constants.vams"
`include "disciplines.vams"

module dco_model(vdd, vss, band4, band3, band2, band1, band0,
                 fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, clk);
    inout vdd, vss, clk;
    input band4, band3, band2, band1, band0;
    input fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical vdd, vss, clk;
    electrical band4, band3, band2, band1, band0;
    electrical fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical phase;

    // fitted to the dco deck at the corner
    parameter real f_preset = 3.05e9;
    parameter real band_preset = 16;
    parameter real fine_preset = 256;
    parameter real band_step = 15e6 from (-1e9:1e9);
    parameter real fine_step = 110e3 from (-1e9:1e9);
    parameter real sharpness = 8 from (0:inf);
    parameter real r_out = 50 from (0:inf);
    parameter real c_phase = 1e-12 from (0:inf);

    real threshold, band, fine, frequency;

    analog begin
        threshold = V(vdd, vss) / 2;

        // control words from the logic levels
        band = 16 * (V(band4, vss) > threshold) + 8 * (V(band3, vss) > threshold)
             + 4 * (V(band2, vss) > threshold) + 2 * (V(band1, vss) > threshold)
             + (V(band0, vss) > threshold);
        fine = 256 * (V(fine8, vss) > threshold) + 128 * (V(fine7, vss) > threshold)
             + 64 * (V(fine6, vss) > threshold) + 32 * (V(fine5, vss) > threshold)
             + 16 * (V(fine4, vss) > threshold) + 8 * (V(fine3, vss) > threshold)
             + 4 * (V(fine2, vss) > threshold) + 2 * (V(fine1, vss) > threshold)
             + (V(fine0, vss) > threshold);
        frequency = f_preset + band_step * (band - band_preset) + fine_step * (fine - fine_preset);

        // phase in cycles, integrated on an internal node to avoid idtmod
        if ($abstime <= 0)
            I(phase) <+ V(phase) / r_out;
        else
            I(phase) <+ c_phase * ddt(V(phase)) - c_phase * frequency;

        // full-swing clock through a source resistance, high at time zero to stay off the logic threshold
        I(clk, vss) <+ (V(clk, vss) - threshold * (1 + tanh(sharpness * cos(`M_TWO_PI * V(phase))))) / r_out;
    end
endmodule
