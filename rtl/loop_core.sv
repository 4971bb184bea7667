// Loop datapath on clk_fb

module loop_core #(
    parameter int FINE_RESET = 32,
    parameter int DCO_RESET  = 256
) (
    input  logic        clk_fb,
    input  logic        rst,
    input  logic [15:0] q,
    input  logic [5:0]  ramp_time,

    // settings, held words from the register block
    input  logic        configured,
    input  logic [29:0] word,
    input  logic [23:0] training_offset,
    input  logic [15:0] spread_step,
    input  logic [11:0] spread_half,
    input  logic [15:0] kp_acquire,
    input  logic [15:0] ki_acquire,
    input  logic [15:0] kp_track,
    input  logic [15:0] ki_track,
    input  logic [15:0] fine_preset,
    input  logic [8:0]  fine_offset,
    input  logic [15:0] pos_preset,
    input  logic [15:0] neg_preset,
    input  logic [8:0]  dco_preset,
    input  logic        loop_sign,
    input  logic [2:0]  trim_early,
    input  logic [2:0]  trim_late,
    input  logic [3:0]  lms_shift,
    input  logic [15:0] dco_gain_preset,
    input  logic [15:0] tdc_gain_preset,
    input  logic [7:0]  mean_limit,
    input  logic [15:0] square_limit,

    // synchronized levels from the sequencer
    input  logic        loop_run,
    input  logic        gear,
    input  logic        pull,
    input  logic        measure_tdc,
    input  logic        measure_dco,
    input  logic        normalize,
    input  logic        use_dco_measured,
    input  logic        use_measured,
    input  logic        lms_run,
    input  logic        lms_load,
    input  logic        training,
    input  logic        acquisition,
    input  logic        spread_run,
    input  logic        count_run,
    input  logic        count_mode,
    input  logic [3:0]  trim_in,
    input  logic        trim_mode_in,

    // block controls, every one a flop
    output logic [5:0]  modulus,
    output logic [3:0]  coarse,
    output logic        sign,
    output logic [8:0]  fine_dtc,
    output logic [8:0]  dco_fine,
    output logic [3:0]  trim,
    output logic        trim_mode,

    // results
    output logic signed [4:0] error,
    output logic        skipped,      // comparison left out of the acquisition loop and lock count
    output logic        ready,
    output logic        ramp_ok,
    output logic [11:0] count,
    output logic        count_busy,
    output logic        fine_end,
    output logic        tdc_done,
    output logic        dco_done,
    output logic [15:0] tdc_gain_measured,
    output logic [15:0] dco_gain_measured,
    output logic [15:0] fine_gain,
    output logic [15:0] gain_pos,
    output logic [15:0] gain_neg,
    output logic        lms_settled,
    output logic        lms_failed,
    output logic signed [15:0] monitor_mean,
    output logic        [15:0] monitor_square,
    output logic        mean_flag,
    output logic        square_flag
);

    // Coarse code and sign leave on edge j - 1, the fine code on edge j and
    // the modulus loaded at rise j on edge j - 1, so LEAD is 2.
    localparam int LEAD  = 2;
    localparam int DELAY = 3;   // TDC word of comparison j registered on edge j + 2, used on j + 3

    // capture the TDC word a whole cycle after its retiming
    logic [15:0] q_held;

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst)
            q_held <= 16'h00FF;
        else
            q_held <= q;
    end

    tdc_decode decoder (.q(q_held), .error(error));

    // frequency word with spread, training and probe
    logic [29:0]        word_used;
    logic signed [23:0] feed_forward;
    logic signed [29:0] probe;
    logic [15:0]        dco_gain_used, tdc_gain_used, fine_gain_used;

    // Pair the fine-gain preset with the TDC-gain preset until the TDC gain is
    // measured, since only their product is known before then.
    assign dco_gain_used  = use_dco_measured ? dco_gain_measured : dco_gain_preset;
    assign tdc_gain_used  = use_measured ? tdc_gain_measured : tdc_gain_preset;
    assign fine_gain_used = use_measured ? fine_gain : fine_preset;

    spread profile (
        .clk           (clk_fb),
        .rst           (rst),
        .enable        (spread_run),
        .word          (word),
        .training_offset (training_offset),
        .training      (training),
        .acquisition   (acquisition),
        .step          (spread_step),
        .half_period   (spread_half),
        .probe         (probe),
        .dco_gain      (dco_gain_used),
        .word_out      (word_used),
        .feed_forward  (feed_forward)
    );

    // modulator and modulus
    logic signed [2:0]  mash_y;
    logic signed [25:0] mash_tq, tq_used;
    logic [5:0]         integer_part;

    // A normal start holds the modulator at zero until the loop runs, so that on the acquisition
    // word, a quarter, TQ is zero in at least one comparison of four from the first.
    mash11 modulator (
        .clk   (clk_fb),
        .rst   (rst),
        .clear (normalize && !loop_run),
        .frac  (configured ? word_used[23:0] : 24'd0),
        .y     (mash_y),
        .tq    (mash_tq)
    );

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            integer_part <= 6'd30;
            modulus      <= 6'd30;
        end else begin
            integer_part <= configured ? word_used[29:24] : 6'd30;
            modulus      <= count_mode ? 6'd32 : integer_part + 6'(mash_y);
        end
    end

    logic signed [4:0] dither;

    // Hold the reset codes until the first settings arrive, so no block sees a zero preset.
    logic [8:0] offset_used, dco_preset_used;

    assign offset_used     = configured ? fine_offset : 9'(FINE_RESET);
    assign dco_preset_used = configured ? dco_preset : 9'(DCO_RESET);

    // DTC codes, quiet while the TADR is being timed or the band counted
    logic [8:0]        fine_code;
    logic signed [4:0] code_step;
    logic              code_upper;

    assign tq_used = count_mode || trim_mode || !configured ? 26'sd0 : mash_tq;

    dtc_code #(
        .FINE_RESET (FINE_RESET)
    ) codes (
        .clk         (clk_fb),
        .rst         (rst),
        .fine_offset (offset_used),
        .dither      (dither),
        .tq          (tq_used),
        .fine_gain   (fine_gain),
        .gain_pos    (gain_pos),
        .gain_neg    (gain_neg),
        .step        (code_step),
        .upper       (code_upper),
        .coarse      (coarse),
        .sign        (sign),
        .fine        (fine_code)
    );

    // dtc_code registers the fine code a stage after the coarse code
    assign fine_dtc = fine_code;

    // skip the comparisons made before the loop ran
    logic [2:0]        warmup;
    logic signed [4:0] error_used;

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst)
            warmup <= '0;
        else if (!loop_run || !configured)
            warmup <= '0;
        else if (!ready)
            warmup <= warmup + 3'd1;
    end

    assign ready      = warmup == 3'(LEAD + DELAY);
    assign error_used = ready ? error : 5'sd0;

    // Close the acquisition loop on comparisons without a coarse step only, because the
    // untrained branch gains leave tens of ps on the others and hold the loop off lock.
    logic              stepped, acquiring;
    logic signed [4:0] error_loop;

    assign acquiring  = loop_run && normalize && !pull && !gear && !measure_dco && !measure_tdc && !training &&
                        !use_measured;
    assign skipped    = acquiring && stepped;
    assign error_loop = skipped ? 5'sd0 : error_used;

    lms gains (
        .clk         (clk_fb),
        .rst         (rst),
        .enable      (lms_run && ready),
        .load        (lms_load),
        .tq          (tq_used),
        .step_now    (code_step),
        .upper_then  (code_upper),
        .error       (error_used),
        .loop_sign   (loop_sign),
        .shift       (lms_shift),
        .fine_offset (offset_used),
        .fine_preset (fine_preset),
        .pos_preset  (pos_preset),
        .neg_preset  (neg_preset),
        .fine_gain   (fine_gain),
        .gain_pos    (gain_pos),
        .gain_neg    (gain_neg),
        .settled     (lms_settled),
        .failed      (lms_failed),
        .stepped     (stepped)
    );

    loop_filter #(
        .DCO_FINE_RESET (DCO_RESET)
    ) filter (
        .clk               (clk_fb),
        .rst               (rst),
        .error             (error_loop),
        .enable            (ready),
        .gear              (gear),
        .pull              (pull),
        .kp_acquire        (kp_acquire),
        .ki_acquire        (ki_acquire),
        .kp_track          (kp_track),
        .ki_track          (ki_track),
        .normalize         (normalize),
        .fine_gain         (fine_gain_used),
        .dco_gain          (dco_gain_used),
        .tdc_gain          (tdc_gain_used),
        .loop_sign         (loop_sign),
        .preset            (dco_preset_used),
        .feed_forward      (feed_forward),
        .measure_tdc       (measure_tdc && ready),
        .measure_dco       (measure_dco && ready),
        .dither            (dither),
        .probe             (probe),
        .tdc_gain_measured (tdc_gain_measured),
        .dco_gain_measured (dco_gain_measured),
        .tdc_done          (tdc_done),
        .dco_done          (dco_done),
        .dco_fine          (dco_fine),
        .fine_end          (fine_end)
    );

    monitor watch (
        .clk          (clk_fb),
        .rst          (rst),
        .enable       (ready),
        .error        (error_used),
        .mean_limit   (mean_limit),
        .square_limit (square_limit),
        .mean         (monitor_mean),
        .square       (monitor_square),
        .mean_flag    (mean_flag),
        .square_flag  (square_flag)
    );

    // band count at modulus 32, held while the window is shut
    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            count      <= '0;
            count_busy <= 1'b0;
        end else begin
            count_busy <= count_run;
            if (count_run && !count_busy)
                count <= 12'd1;
            else if (count_run && count != 12'hfff)
                count <= count + 12'd1;
        end
    end

    // trim to the TADR, and its ramp timing
    logic [5:0] ramp_held;
    logic [1:0] ramp_agree;
    logic       ramp_inside;

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            trim       <= 4'd8;
            trim_mode  <= 1'b0;
            ramp_held  <= '0;
            ramp_agree <= '0;
            ramp_ok    <= 1'b0;
        end else begin
            trim       <= trim_in;
            trim_mode  <= trim_mode_in;
            ramp_held  <= ramp_time;
            ramp_agree <= ramp_inside ? (ramp_agree == 2'd3 ? 2'd3 : ramp_agree + 2'd1) : 2'd0;
            ramp_ok    <= ramp_agree == 2'd3;
        end
    end

    assign ramp_inside = !ramp_held[trim_early] && ramp_held[trim_late];

endmodule
