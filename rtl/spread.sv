// Triangular down-spread and feed-forward

module spread (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,
    input  logic        [29:0] word,          // commanded N, 24 fraction bits
    input  logic signed [23:0] training_offset, // from the acquisition word
    input  logic               training,
    input  logic               acquisition,
    input  logic        [15:0] step,          // offset change per cycle, 2^-24 units
    input  logic        [11:0] half_period,   // cycles per ramp
    input  logic signed [29:0] probe,         // known step, not fed forward
    input  logic        [15:0] dco_gain,      // fine codes per unit N, 4 fraction bits
    output logic        [29:0] word_out,
    output logic signed [23:0] feed_forward   // fine codes, 12 fraction bits
);

    logic        [22:0] offset;
    logic        [11:0] count;
    logic               falling;
    logic signed [30:0] shift;
    logic signed [47:0] product;

    // walk the triangle
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            offset  <= '0;
            count   <= '0;
            falling <= 1'b0;
        end else if (!enable) begin
            offset  <= '0;
            count   <= '0;
            falling <= 1'b0;
        end else begin
            if (count + 12'd1 >= half_period) begin
                count   <= '0;
                falling <= ~falling;
            end else begin
                count <= count + 12'd1;
            end
            offset <= falling ? offset - 23'(step) : offset + 23'(step);
        end
    end

    // N rounded to a quarter, so that TQ is zero in at least one comparison of four in
    // acquisition, and the training word lies within a quarter and the training offset of it
    logic        [29:0] acquisition_word;
    logic signed [30:0] word_offset;

    assign acquisition_word = (word + 30'h200000) & ~30'h3FFFFF;
    assign word_offset = training    ? $signed({1'b0, acquisition_word}) + 31'(training_offset) - $signed({1'b0, word})
                    : acquisition ? $signed({1'b0, acquisition_word}) - $signed({1'b0, word})
                    : 31'sd0;

    // offset from the commanded word in 2^-24 units
    assign shift   = word_offset - $signed({8'd0, offset});
    assign product = 48'(shift) * $signed({1'b0, dco_gain});

    assign word_out = 30'($signed({1'b0, word}) + 31'(shift) + 31'(probe));

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            feed_forward <= '0;
        else
            feed_forward <= 24'(product >>> 16);
    end

endmodule
