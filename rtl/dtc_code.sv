// TQ to TADR and fine-DTC codes

module dtc_code #(
    parameter int FINE_RESET = 32
) (
    input  logic               clk,
    input  logic               rst,
    input  logic        [8:0]  fine_offset,
    input  logic signed [4:0]  dither,      // codes, added after the sigma-delta
    input  logic signed [25:0] tq,          // DCO periods, 24 fraction bits
    input  logic        [15:0] fine_gain,   // codes per DCO period, 4 fraction bits
    input  logic        [15:0] gain_pos,    // codes per DCO period of positive coarse shift
    input  logic        [15:0] gain_neg,    // codes per DCO period of negative coarse shift
    output logic signed [4:0]  step,        // this TQ's coarse step, for the LMS
    output logic               upper,       // the fine share of the step one edge earlier lies in its upper half
    output logic        [3:0]  coarse,
    output logic               sign,
    output logic        [8:0]  fine
);

    localparam int SD_BITS = 10;
    localparam int CODES   = 9;
    localparam int RESET_CODE = FINE_RESET < 0 ? 0 : FINE_RESET > 511 ? 511 : FINE_RESET;

    logic signed [47:0] full_term;
    logic signed [26:0] full_steps;

    assign full_term = $signed({1'b0, fine_gain}) * 48'(tq);

    // Compare in units of 2^21, since every threshold is a whole multiple of it.
    assign full_steps = 27'(full_term >>> 21);

    // Count the whole branch steps inside fine_gain * tq, so the fine share stays below one
    // step whatever the branch gain.
    always_comb begin
        if (tq >= 0) begin
            step = '0;
            for (int count = 1; count <= CODES; count++)
                if (tq > 0 && fine_gain != '0 && full_steps >= 27'($signed({1'b0, gain_pos}) * count))
                    step = 5'(count);
        end else begin
            step = -5'sd9;
            for (int count = CODES; count >= 1; count--)
                if (full_steps >= -27'($signed({1'b0, gain_neg}) * count))
                    step = -5'(count);
        end
    end

    // The fine code leaves one edge after the coarse code, so its share and sigma-delta take
    // that edge as a second stage.
    logic signed [47:0] full_held;
    logic signed [4:0]  step_held, dither_held;
    logic        [15:0] fine_held, pos_held, neg_held;
    logic        [8:0]  offset_held;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            coarse      <= '0;
            sign        <= 1'b0;
            full_held   <= '0;
            step_held   <= '0;
            dither_held <= '0;
            fine_held   <= '0;
            pos_held    <= '0;
            neg_held    <= '0;
            offset_held <= 9'(RESET_CODE);
        end else begin
            coarse      <= 4'(step < 0 ? -step : step);
            sign        <= step < 0;
            full_held   <= full_term;
            step_held   <= step;
            dither_held <= dither;
            fine_held   <= fine_gain;
            pos_held    <= gain_pos;
            neg_held    <= gain_neg;
            offset_held <= fine_offset;
        end
    end

    // A short negative branch cannot reach TQ near -1 even at m = -9, so every code is raised
    // by the shortfall.
    logic signed [47:0] coarse_term, share, target;
    logic signed [47:0] level;
    logic signed [37:0] code_wide;
    logic signed [21:0] shortfall, coarse_steps;
    logic        [18:0] headroom;
    logic signed [16:0] gain_used;
    logic        [SD_BITS-1:0] residue;

    assign shortfall = 22'sd8 * $signed({1'b0, fine_held}) - 22'sd9 * $signed({1'b0, neg_held});
    assign headroom  = shortfall > 0 ? 19'(shortfall) : '0;

    assign gain_used    = step_held < 0 ? $signed({1'b0, neg_held}) : $signed({1'b0, pos_held});
    assign coarse_steps = gain_used * 22'(step_held);
    assign coarse_term  = 48'(coarse_steps) <<< 21;
    assign share        = full_held - coarse_term;
    assign upper        = share >= (48'(gain_used) <<< 20);
    assign target       = share + (48'($signed({1'b0, headroom})) <<< 21);

    // first-order sigma-delta below one code
    assign level     = (target >>> (28 - SD_BITS)) + (48'($signed({1'b0, offset_held})) <<< SD_BITS)
                       + $signed({1'b0, residue});
    assign code_wide = 38'(level >>> SD_BITS) + 38'(dither_held);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            fine    <= 9'(RESET_CODE);
            residue <= '0;
        end else begin
            residue <= level[SD_BITS-1:0];
            if (code_wide < 0)
                fine <= 9'd0;
            else if (code_wide > 511)
                fine <= 9'd511;
            else
                fine <= 9'(code_wide);
        end
    end

endmodule
