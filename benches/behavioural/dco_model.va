// DCO tuning law
`include "constants.vams"
`include "disciplines.vams"

module dco_tune(vdd, vss, band4, band3, band2, band1, band0,
                fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, tune);
    inout vdd, vss, tune;
    input band4, band3, band2, band1, band0;
    input fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical vdd, vss, tune;
    electrical band4, band3, band2, band1, band0;
    electrical fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;

    // fitted to the transistor DCO at the corner
    parameter real f_preset = 3.05e9;
    parameter real band_preset = 16;
    parameter real fine_preset = 256;
    parameter real band_step = 15e6 from (-1e9:1e9);
    parameter real fine_step = 110e3 from (-1e9:1e9);
    parameter real width = 0.02 from (0:inf);

    real threshold, band, fine, frequency;

    analog function real level;
        input value, threshold, width;
        real value, threshold, width;
        level = 0.5 * (1 + tanh((value - threshold) / width));
    endfunction

    analog begin
        threshold = V(vdd, vss) / 2;

        // Take each bit through a smooth step, because a jump in the frequency at a control edge
        // would cut the time step to nothing.
        band = 16 * level(V(band4, vss), threshold, width) + 8 * level(V(band3, vss), threshold, width)
             + 4 * level(V(band2, vss), threshold, width) + 2 * level(V(band1, vss), threshold, width)
             + level(V(band0, vss), threshold, width);
        fine = 256 * level(V(fine8, vss), threshold, width) + 128 * level(V(fine7, vss), threshold, width)
             + 64 * level(V(fine6, vss), threshold, width) + 32 * level(V(fine5, vss), threshold, width)
             + 16 * level(V(fine4, vss), threshold, width) + 8 * level(V(fine3, vss), threshold, width)
             + 4 * level(V(fine2, vss), threshold, width) + 2 * level(V(fine1, vss), threshold, width)
             + level(V(fine0, vss), threshold, width);
        frequency = f_preset + band_step * (band - band_preset) + fine_step * (fine - fine_preset);

        // control of the event oscillator in GHz
        V(tune, vss) <+ frequency * 1e-9;
    end
endmodule
