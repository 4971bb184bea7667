// PI loop filter

module loop_filter #(
    parameter int DCO_FINE_PRESET = 256
) (
    input  logic              clk,
    input  logic              rst,
    input  logic signed [4:0] error,      // TDC LSB
    input  logic       [15:0] kp,         // codes per LSB, 12 fraction bits
    input  logic       [15:0] ki,         // codes per LSB per cycle, 12 fraction bits
    input  logic              loop_sign,  // 1 subtracts the filter from the preset
    output logic       [8:0]  dco_fine
);

    localparam int FRAC_BITS = 12;
    localparam int WIDTH     = 26;
    localparam logic signed [WIDTH-1:0] PRESET = WIDTH'(DCO_FINE_PRESET) <<< FRAC_BITS;
    localparam logic signed [WIDTH-1:0] TOP    = WIDTH'(511) <<< FRAC_BITS;
    localparam logic signed [WIDTH-1:0] HALF   = WIDTH'(1) <<< (FRAC_BITS - 1);

    logic signed [WIDTH-1:0] integral, integral_try, integral_next;
    logic signed [WIDTH-1:0] proportional, increment;
    logic signed [WIDTH-1:0] drive_low, drive_high, integral_low, integral_high;
    logic signed [WIDTH-1:0] drive, level;
    logic signed [WIDTH-FRAC_BITS-1:0] code;

    // proportional and integral terms
    assign proportional = $signed({1'b0, kp}) * WIDTH'(error);
    assign increment    = $signed({1'b0, ki}) * WIDTH'(error);
    assign integral_try = integral + increment;

    // drive range that keeps the output between 0 and 511
    assign drive_low     = loop_sign ? PRESET - TOP : -PRESET;
    assign drive_high    = loop_sign ? PRESET : TOP - PRESET;
    assign integral_low  = drive_low - proportional;
    assign integral_high = drive_high - proportional;

    // Let the integral grow only as far as the rail, to avoid windup. It is
    // never pulled back, so a large proportional kick does not erase it.
    always_comb begin
        integral_next = integral_try;
        if (increment > 0 && integral_try > integral_high)
            integral_next = integral > integral_high ? integral : integral_high;
        else if (increment < 0 && integral_try < integral_low)
            integral_next = integral < integral_low ? integral : integral_low;
    end

    // round and saturate
    assign drive = proportional + integral_next;
    assign level = loop_sign ? PRESET - drive : PRESET + drive;
    assign code  = (WIDTH-FRAC_BITS)'((level + HALF) >>> FRAC_BITS);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            integral <= '0;
            dco_fine <= 9'(DCO_FINE_PRESET < 0 ? 0 : DCO_FINE_PRESET > 511 ? 511 : DCO_FINE_PRESET);
        end else begin
            integral <= integral_next;
            if (code < 0)
                dco_fine <= 9'd0;
            else if (code > 511)
                dco_fine <= 9'd511;
            else
                dco_fine <= 9'(code);
        end
    end

endmodule
