// Loop core on clk_fb

module loop_core #(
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
    input  logic        clk_fb,
    input  logic        rst,
    input  logic [15:0] q,
    output logic [5:0]  modulus,
    output logic [3:0]  coarse,
    output logic        sign,
    output logic [1:0]  trim,
    output logic [8:0]  fine_dtc,
    output logic [4:0]  band,
    output logic [8:0]  dco_fine,
    output logic        bias_en,
    output logic        lock
);

    // pipeline depths
    localparam int CODE_AHEAD   = COARSE_AHEAD > FINE_AHEAD ? COARSE_AHEAD : FINE_AHEAD;
    localparam int LEAD         = (MOD_AHEAD > CODE_AHEAD ? MOD_AHEAD : CODE_AHEAD) + 1;
    localparam int Y_DELAY      = LEAD - MOD_AHEAD - 1;
    localparam int TQ_DELAY     = LEAD - CODE_AHEAD - 1;
    localparam int COARSE_DELAY = CODE_AHEAD - COARSE_AHEAD;
    localparam int FINE_DELAY   = CODE_AHEAD - FINE_AHEAD;
    localparam logic [8:0] FINE_RESET =
        9'(FINE_OFFSET < 0 ? 0 : FINE_OFFSET > 511 ? 511 : FINE_OFFSET);

    logic signed [2:0]  mash_y, y_late;
    logic signed [25:0] mash_tq, tq_late;
    logic        [4:0]  coarse_code, coarse_late;
    logic        [8:0]  fine_code;
    logic signed [4:0]  error, error_used;
    logic [$clog2(LEAD + 2)-1:0] warmup;
    logic               ready;

    // presets
    assign band    = 5'(BAND);
    assign trim    = 2'(TRIM);
    assign bias_en = 1'b1;

    // modulator
    mash11 modulator (
        .clk  (clk_fb),
        .rst  (rst),
        .frac (24'(FRAC)),
        .y    (mash_y),
        .tq   (mash_tq)
    );

    // align the modulus with its cycle
    generate
        if (Y_DELAY == 0) begin : g_y_direct
            assign y_late = mash_y;
        end else begin : g_y_line
            logic signed [2:0] line [Y_DELAY];
            always_ff @(posedge clk_fb or posedge rst) begin
                if (rst) begin
                    for (int i = 0; i < Y_DELAY; i++) line[i] <= '0;
                end else begin
                    line[0] <= mash_y;
                    for (int i = 1; i < Y_DELAY; i++) line[i] <= line[i-1];
                end
            end
            assign y_late = line[Y_DELAY-1];
        end
    endgenerate

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst)
            modulus <= 6'(NINT);
        else
            modulus <= 6'(NINT) + 6'(y_late);
    end

    // align TQ with the earlier of the two code edges
    generate
        if (TQ_DELAY == 0) begin : g_tq_direct
            assign tq_late = mash_tq;
        end else begin : g_tq_line
            logic signed [25:0] line [TQ_DELAY];
            always_ff @(posedge clk_fb or posedge rst) begin
                if (rst) begin
                    for (int i = 0; i < TQ_DELAY; i++) line[i] <= '0;
                end else begin
                    line[0] <= mash_tq;
                    for (int i = 1; i < TQ_DELAY; i++) line[i] <= line[i-1];
                end
            end
            assign tq_late = line[TQ_DELAY-1];
        end
    endgenerate

    // DTC codes with preset branch gains
    dtc_code #(
        .FINE_OFFSET (FINE_OFFSET)
    ) codes (
        .clk       (clk_fb),
        .rst       (rst),
        .tq        (tq_late),
        .fine_gain (16'(FINE_GAIN * 16)),
        .gain_pos  (16'(GAIN_POS * 16)),
        .gain_neg  (16'(GAIN_NEG * 16)),
        .coarse    (coarse_code[3:0]),
        .sign      (coarse_code[4]),
        .fine      (fine_code)
    );

    // hold back the later code
    generate
        if (COARSE_DELAY == 0) begin : g_coarse_direct
            assign coarse_late = coarse_code;
        end else begin : g_coarse_line
            logic [4:0] line [COARSE_DELAY];
            always_ff @(posedge clk_fb or posedge rst) begin
                if (rst) begin
                    for (int i = 0; i < COARSE_DELAY; i++) line[i] <= '0;
                end else begin
                    line[0] <= coarse_code;
                    for (int i = 1; i < COARSE_DELAY; i++) line[i] <= line[i-1];
                end
            end
            assign coarse_late = line[COARSE_DELAY-1];
        end
    endgenerate

    assign coarse = coarse_late[3:0];
    assign sign   = coarse_late[4];

    generate
        if (FINE_DELAY == 0) begin : g_fine_direct
            assign fine_dtc = fine_code;
        end else begin : g_fine_line
            logic [8:0] line [FINE_DELAY];
            always_ff @(posedge clk_fb or posedge rst) begin
                if (rst) begin
                    for (int i = 0; i < FINE_DELAY; i++) line[i] <= FINE_RESET;
                end else begin
                    line[0] <= fine_code;
                    for (int i = 1; i < FINE_DELAY; i++) line[i] <= line[i-1];
                end
            end
            assign fine_dtc = line[FINE_DELAY-1];
        end
    endgenerate

    // phase error
    tdc_decode decoder (
        .q     (q),
        .error (error)
    );

    // The comparisons up to divider edge LEAD - 1 predate the first
    // modulated cycle and carry the reset's NINT cycles, so the loop and the
    // lock count skip the errors of the first LEAD + 1 edges.
    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst)
            warmup <= '0;
        else if (!ready)
            warmup <= warmup + 1'b1;
    end

    assign ready      = warmup == ($clog2(LEAD + 2))'(LEAD + 1);
    assign error_used = ready ? error : 5'sd0;

    loop_filter #(
        .DCO_FINE_PRESET (DCO_FINE_PRESET)
    ) filter (
        .clk       (clk_fb),
        .rst       (rst),
        .error     (error_used),
        .kp        (16'(KP)),
        .ki        (16'(KI)),
        .loop_sign (LOOP_SIGN < 0),
        .dco_fine  (dco_fine)
    );

    lock_detect detector (
        .clk        (clk_fb),
        .rst        (rst),
        .error      (error),
        .valid      (ready),
        .lock_count (10'(LOCK_COUNT)),
        .lock       (lock)
    );

endmodule
