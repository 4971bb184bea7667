// Pipelined PI loop filter with gain measurement

module loop_filter #(
    parameter int DCO_FINE_RESET = 256
) (
    input  logic               clk,
    input  logic               rst,
    input  logic signed [4:0]  error,        // TDC LSB, captured word
    input  logic               enable,       // 0 holds the preset
    input  logic               gear,         // 1 selects the tracking gains
    input  logic               pull,         // boost a saturated error in the proportional path
    input  logic        [15:0] kp_acquire,   // codes per LSB, 12 fraction bits in preset mode
    input  logic        [15:0] ki_acquire,
    input  logic        [15:0] kp_track,
    input  logic        [15:0] ki_track,
    input  logic               normalize,    // gains are loop gains, scaled by the measured gains
    input  logic        [15:0] dco_gain,     // codes per unit N, 4 fraction bits
    input  logic        [15:0] tdc_gain,     // LSB per fine-DTC code, 12 fraction bits
    input  logic        [15:0] fine_gain,    // fine-DTC codes per DCO period, 4 fraction bits
    input  logic               loop_sign,    // 1 subtracts the filter from the preset
    input  logic        [8:0]  preset,
    input  logic signed [23:0] feed_forward, // codes, 12 fraction bits
    input  logic               measure_tdc,
    input  logic               measure_dco,
    output logic signed [4:0]  dither,
    output logic signed [29:0] probe,
    output logic        [15:0] tdc_gain_measured,
    output logic        [15:0] dco_gain_measured,
    output logic               tdc_done,
    output logic               dco_done,
    output logic        [8:0]  dco_fine,
    output logic               fine_end
);

    localparam int FRAC_BITS  = 20;
    localparam int SD_BITS    = 4;
    localparam int WIDTH      = 36;
    localparam int GAIN_WIDTH = 24;
    localparam int DITHER     = 8;    // codes, a power of two, over a fifth of an LSB at the coarsest TDC
    localparam int DITHER_LAG = 5;    // dither taken on edge j - 2, its error registered on edge j + 3
    localparam int TDC_CYCLES = 1024;
    localparam int AVERAGE    = 128;
    localparam int SETTLE     = 512;
    localparam logic signed [29:0] PROBE_STEP = 30'sd1 <<< 16;   // N / 256, inside the TDC's range
    localparam int AVERAGE_SHIFT = 15;   // 128 samples, 20 fraction bits down to 4
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'(511) <<< FRAC_BITS;

    // normalization ratio by a serial divider
    localparam int DIVIDEND = 40;

    logic [DIVIDEND-1:0] remainder_work, quotient_work;
    logic [31:0]         divisor;
    logic [5:0]          bit_count;
    logic                primed;
    logic [15:0]         ratio;
    logic [DIVIDEND:0]   trial;

    assign divisor = tdc_gain * fine_gain;
    assign trial   = {remainder_work, quotient_work[DIVIDEND-1]} - {9'd0, divisor};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            remainder_work <= '0;
            quotient_work  <= '0;
            bit_count      <= '0;
            primed         <= 1'b0;
            ratio          <= 16'd4096;
        end else if (bit_count == 6'd0) begin
            if (primed)
                ratio <= divisor == '0 || quotient_work[DIVIDEND-1:16] != '0 ? 16'hffff
                         : quotient_work[15:0];
            primed         <= 1'b1;
            remainder_work <= '0;
            quotient_work  <= {dco_gain, 24'd0};
            bit_count      <= 6'(DIVIDEND);
        end else begin
            if (!trial[DIVIDEND]) begin
                remainder_work <= trial[DIVIDEND-1:0];
                quotient_work  <= {quotient_work[DIVIDEND-2:0], 1'b1};
            end else begin
                remainder_work <= {remainder_work[DIVIDEND-2:0], quotient_work[DIVIDEND-1]};
                quotient_work  <= {quotient_work[DIVIDEND-2:0], 1'b0};
            end
            bit_count <= bit_count - 6'd1;
        end
    end

    // effective gains, static between measurements
    // Keep 20 fraction bits, because the tracking KI is near 1e-3 codes per LSB
    // and 12 bits would leave it a few LSB. Preset gains keep their 12 bits.
    logic [15:0]           kp_pick, ki_pick;
    logic [GAIN_WIDTH-1:0] kp_used, ki_used;
    logic [31:0]           kp_scaled, ki_scaled;

    assign kp_pick   = gear ? kp_track : kp_acquire;
    assign ki_pick   = gear ? ki_track : ki_acquire;
    assign kp_scaled = kp_pick * ratio;
    assign ki_scaled = ki_pick * ratio;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            kp_used <= '0;
            ki_used <= '0;
        end else begin
            kp_used <= normalize ? kp_scaled[31:8] : GAIN_WIDTH'(kp_pick) << 8;
            ki_used <= normalize ? ki_scaled[31:8] : GAIN_WIDTH'(ki_pick) << 8;
        end
    end

    // stage 1: products, and the rails and offset they set for stage 2
    logic signed [WIDTH-1:0] product, proportional, increment;
    logic signed [WIDTH-1:0] base, drive_low, drive_high;
    logic signed [WIDTH-1:0] integral_low, integral_high, offset;
    logic signed [8:0]       error_boosted;

    // While pulling in, a saturated TDC word counts 16 times in the
    // proportional path, so that its frequency step outruns the band search's
    // error and holds the phase while the integral finds the frequency.
    assign error_boosted = pull && (error == 5'sd8 || error == -5'sd8) ? 9'(error) <<< 4 : 9'(error);

    assign product    = enable ? $signed({1'b0, kp_used}) * WIDTH'(error_boosted) : '0;
    assign base       = (WIDTH'(preset) <<< FRAC_BITS) + (WIDTH'(feed_forward) <<< 8);
    assign drive_low  = loop_sign ? base - TOP : -base;
    assign drive_high = loop_sign ? base : TOP - base;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            proportional  <= '0;
            increment     <= '0;
            integral_low  <= '0;
            integral_high <= '0;
            offset        <= WIDTH'(DCO_FINE_RESET) <<< FRAC_BITS;
        end else begin
            proportional  <= product;
            increment     <= enable ? $signed({1'b0, ki_used}) * WIDTH'(error) : '0;
            integral_low  <= drive_low - product;
            integral_high <= drive_high - product;
            offset        <= loop_sign ? base - product : base + product;
        end
    end

    // stage 2: integral with the rails in view, then the fine word
    logic signed [WIDTH-1:0] integral, integral_try, integral_next, level;
    logic signed [WIDTH-FRAC_BITS:0] code;
    logic        [SD_BITS-1:0] residue;
    logic        [SD_BITS:0]   residue_sum;

    assign integral_try = integral + increment;

    // Let the integral grow only as far as the rail, to avoid windup. It is
    // never pulled back, so a large proportional kick does not erase it.
    always_comb begin
        integral_next = integral_try;
        if (!enable)
            integral_next = '0;
        else if (increment > 0 && integral_try > integral_high)
            integral_next = integral > integral_high ? integral : integral_high;
        else if (increment < 0 && integral_try < integral_low)
            integral_next = integral < integral_low ? integral : integral_low;
    end

    assign level       = loop_sign ? offset - integral_next : offset + integral_next;
    assign residue_sum = {1'b0, level[FRAC_BITS-1 -: SD_BITS]} + {1'b0, residue};
    assign code        = (WIDTH-FRAC_BITS+1)'(level >>> FRAC_BITS) + (WIDTH-FRAC_BITS+1)'(residue_sum[SD_BITS]);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            integral <= '0;
            residue  <= '0;
            dco_fine <= 9'(DCO_FINE_RESET);
            fine_end <= 1'b0;
        end else begin
            integral <= integral_next;
            residue  <= residue_sum[SD_BITS-1:0];
            if (code < 0)
                dco_fine <= 9'd0;
            else if (code > 511)
                dco_fine <= 9'd511;
            else
                dco_fine <= 9'(code);
            fine_end <= code <= 0 || code >= 511;
        end
    end

    // TDC gain: correlate the error with a pseudo-random fine-code dither
    logic [15:0]               lfsr;
    logic [DITHER_LAG-1:0]     dither_history;
    logic signed [23:0]        correlation;
    logic [10:0]               tdc_count;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            lfsr              <= 16'hACE1;
            dither_history    <= '0;
            correlation       <= '0;
            tdc_count         <= '0;
            tdc_done          <= 1'b0;
            tdc_gain_measured <= '0;
            dither            <= '0;
        end else if (!measure_tdc) begin
            dither_history <= '0;
            correlation    <= '0;
            tdc_count      <= '0;
            tdc_done       <= 1'b0;
            dither         <= '0;
        end else if (!tdc_done) begin
            lfsr           <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            dither         <= lfsr[0] ? -5'(DITHER) : 5'(DITHER);
            dither_history <= {dither_history[DITHER_LAG-2:0], lfsr[0]};
            tdc_count      <= tdc_count + 11'd1;
            if (tdc_count >= 11'(DITHER_LAG))
                correlation <= dither_history[DITHER_LAG-1] ? correlation - 24'(error)
                                                            : correlation + 24'(error);
            if (tdc_count == 11'(TDC_CYCLES + DITHER_LAG)) begin
                tdc_done          <= 1'b1;
                dither            <= '0;
                // 1024 samples of a dither of 8 codes make half the sum the gain in 2^-12 units
                tdc_gain_measured <= correlation < 0 ? 16'((-correlation) >>> 1) : 16'(correlation >>> 1);
            end
        end
    end

    // DCO gain: the integral's response to a known frequency-word step
    logic [1:0]         dco_phase;
    logic [9:0]         dco_count;
    logic signed [43:0] sum_before, sum_after, difference;
    logic signed [WIDTH-1:0] level_integral;

    assign level_integral = loop_sign ? -integral : integral;
    assign difference     = sum_after - sum_before;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            dco_phase         <= '0;
            dco_count         <= '0;
            sum_before        <= '0;
            sum_after         <= '0;
            probe             <= '0;
            dco_done          <= 1'b0;
            dco_gain_measured <= '0;
        end else if (!measure_dco) begin
            dco_phase  <= '0;
            dco_count  <= '0;
            sum_before <= '0;
            sum_after  <= '0;
            probe      <= '0;
            dco_done   <= 1'b0;
        end else begin
            dco_count <= dco_count + 10'd1;
            case (dco_phase)
                2'd0: begin
                    sum_before <= sum_before + 44'(level_integral);
                    if (dco_count == 10'(AVERAGE - 1)) begin
                        dco_phase <= 2'd1;
                        dco_count <= '0;
                        probe     <= PROBE_STEP;
                    end
                end
                2'd1: begin
                    if (dco_count == 10'(SETTLE - 1)) begin
                        dco_phase <= 2'd2;
                        dco_count <= '0;
                    end
                end
                2'd2: begin
                    sum_after <= sum_after + 44'(level_integral);
                    if (dco_count == 10'(AVERAGE - 1)) begin
                        dco_phase <= 2'd3;
                        probe     <= '0;
                    end
                end
                default: begin
                    // 128 samples of a step of N / 256 leave the gain in 2^-4 units after 15 bits
                    if (!dco_done)
                        dco_gain_measured <= difference < 0 ? 16'd0 : 16'(difference >>> AVERAGE_SHIFT);
                    dco_done <= 1'b1;
                end
            endcase
        end
    end

endmodule
