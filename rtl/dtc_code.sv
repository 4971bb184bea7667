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
    output logic        [3:0]  coarse,
    output logic               sign,
    output logic        [8:0]  fine
);

    localparam int SD_BITS = 10;

    logic signed [4:0]  step;
    logic signed [47:0] full_term, coarse_term, target;
    logic signed [47:0] level;
    logic signed [37:0] code_wide;
    logic        [SD_BITS-1:0] residue;

    // coarse step in eighths of a period
    assign step = 5'(tq >>> 21);

    // Each branch takes off its own coarse shift, so the ideal branch gains
    // equal fine_gain and the target is fine_gain * (tq - step/8).
    assign full_term   = $signed({1'b0, fine_gain}) * 48'(tq);
    assign coarse_term = (step < 0 ? $signed({1'b0, gain_neg}) : $signed({1'b0, gain_pos}))
                         * (48'(step) <<< 21);
    assign target      = full_term - coarse_term;

    // first-order sigma-delta below one code
    assign level     = (target >>> (28 - SD_BITS)) + (48'($signed({1'b0, fine_offset})) <<< SD_BITS)
                       + $signed({1'b0, residue});
    assign code_wide = 38'(level >>> SD_BITS) + 38'(dither);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            coarse  <= '0;
            sign    <= 1'b0;
            fine    <= 9'(FINE_RESET < 0 ? 0 : FINE_RESET > 511 ? 511 : FINE_RESET);
            residue <= '0;
        end else begin
            coarse  <= 4'(step < 0 ? -step : step);
            sign    <= step < 0;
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
