// arkspread logic top level

module arkspread_logic (
    input  logic        rst,
    input  logic        ref_clk,
    input  logic        clk_fb,
    input  logic [15:0] q,
    input  logic [5:0]  ramp_time,

    // APB3 on ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // block controls
    output logic        bias_en,
    output logic [4:0]  band,
    output logic [8:0]  dco_fine,
    output logic [8:0]  fine_dtc,
    output logic [3:0]  trim,
    output logic        trim_mode,
    output logic        sign,
    output logic [3:0]  coarse,
    output logic [5:0]  modulus,
    output logic        lock,
    output logic        lol
);

    // register fields
    logic        enable, preset_start, spread_on, clear, loop_sign;
    logic [7:0]  bias_wait, search_margin, mean_limit;
    logic [3:0]  lms_shift, preset_trim;
    logic [29:0] word;
    logic [23:0] training_offset;
    logic [15:0] spread_step, kp_acquire, ki_acquire, kp_track, ki_track;
    logic [15:0] fine_preset, pos_preset, neg_preset, dco_gain_preset, tdc_gain_preset, square_limit;
    logic [11:0] spread_half;
    logic [8:0]  fine_offset, dco_preset;
    logic [4:0]  preset_band;
    logic [9:0]  lock_count;
    logic [2:0]  trim_early, trim_late;
    logic [31:0] status, monitor_word, measured_word, search_word, fine_word, branch_word;

    regs registers (
        .clk(ref_clk), .rst(rst), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .preset_start(preset_start), .spread_on(spread_on), .bias_wait(bias_wait),
        .lms_shift(lms_shift), .clear(clear), .word(word), .training_offset(training_offset),
        .spread_step(spread_step), .spread_half(spread_half), .kp_acquire(kp_acquire),
        .ki_acquire(ki_acquire), .kp_track(kp_track), .ki_track(ki_track), .fine_gain(fine_preset),
        .fine_offset(fine_offset), .gain_pos(pos_preset), .gain_neg(neg_preset),
        .preset_band(preset_band), .preset_trim(preset_trim), .preset_fine(dco_preset),
        .loop_sign(loop_sign), .lock_count(lock_count), .search_margin(search_margin),
        .trim_early(trim_early), .trim_late(trim_late), .dco_gain(dco_gain_preset),
        .tdc_gain(tdc_gain_preset), .mean_limit(mean_limit), .square_limit(square_limit),
        .status(status), .monitor_word(monitor_word), .measured_word(measured_word),
        .search_word(search_word), .fine_word(fine_word), .branch_word(branch_word)
    );

    // settings to clk_fb as one held word
    localparam int SETTINGS = 30 + 24 + 16 + 12 + 4 * 16 + 3 * 16 + 9 + 9 + 1 + 10 + 3 + 3 + 4
                              + 16 + 16 + 8 + 16;

    logic [SETTINGS-1:0] settings_ref, settings_fb;
    logic                settings_busy, settings_pending, configured;
    logic [29:0]         word_fb;
    logic [23:0]         training_fb;
    logic [15:0]         step_fb, kp_acquire_fb, ki_acquire_fb, kp_track_fb, ki_track_fb;
    logic [15:0]         fine_fb, pos_fb, neg_fb, dco_gain_fb, tdc_gain_fb, square_limit_fb;
    logic [11:0]         half_fb;
    logic [8:0]          offset_fb, dco_preset_fb;
    logic                loop_sign_fb;
    logic [9:0]          lock_count_fb;
    logic [2:0]          early_fb, late_fb;
    logic [3:0]          shift_fb;
    logic [7:0]          mean_limit_fb;

    assign settings_ref = {word, training_offset, spread_step, spread_half, kp_acquire, ki_acquire,
                           kp_track, ki_track, fine_preset, pos_preset, neg_preset, fine_offset,
                           dco_preset, loop_sign, lock_count, trim_early, trim_late, lms_shift,
                           dco_gain_preset, tdc_gain_preset, mean_limit, square_limit};
    assign {word_fb, training_fb, step_fb, half_fb, kp_acquire_fb, ki_acquire_fb, kp_track_fb,
            ki_track_fb, fine_fb, pos_fb, neg_fb, offset_fb, dco_preset_fb, loop_sign_fb,
            lock_count_fb, early_fb, late_fb, shift_fb, dco_gain_fb, tdc_gain_fb, mean_limit_fb,
            square_limit_fb} = settings_fb;

    sync_word #(.WIDTH(SETTINGS)) settings_cross (
        .source_clk(ref_clk), .source_rst(rst), .source_word(settings_ref), .busy(settings_busy),
        .pending(settings_pending), .target_clk(clk_fb), .target_rst(rst),
        .target_reset_value('0), .target_word(settings_fb), .target_loaded()
    );

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst)
            configured <= 1'b0;
        else if (settings_cross.target_loaded)
            configured <= 1'b1;
    end

    // sequencer and band search on ref_clk
    logic       dco_running, dco_stopped, ref_stopped, lock_fb;
    logic       search_start, search_done, search_failed, count_run;
    logic [1:0] search_reason;
    logic [4:0] search_band;
    logic [11:0] count_below, count_above, count_fb;
    logic signed [16:0] count_error;
    logic       loop_run, gear, pull, measure_tdc, measure_dco, use_dco_measured, use_measured, normalize;
    logic       lms_run, lms_load;
    logic       training, acquisition, tracking, trim_mode_ref;
    logic [3:0] trim_ref, state_code, failure;
    logic [4:0] band_ref;

    // results from clk_fb as levels
    logic       ramp_ok_fb, count_busy_fb, tdc_done_fb, dco_done_fb, lms_settled_fb, lms_failed_fb;
    logic       fine_end_fb, mean_flag_fb, square_flag_fb;
    logic       ramp_ok, count_busy, tdc_done, dco_done, lms_settled, lms_failed, locked;
    logic       fine_end, mean_flag, square_flag;
    logic [15:0] tdc_gain_measured, dco_gain_measured, fine_gain, gain_pos, gain_neg;
    logic signed [15:0] monitor_mean;
    logic [15:0] monitor_square;

    sync_level #(.WIDTH(10)) results_to_ref (
        .clk(ref_clk), .rst(rst),
        .level({ramp_ok_fb, count_busy_fb, tdc_done_fb, dco_done_fb, lms_settled_fb,
                lms_failed_fb, lock_fb, fine_end_fb, mean_flag_fb, square_flag_fb}),
        .synced({ramp_ok, count_busy, tdc_done, dco_done, lms_settled, lms_failed, locked,
                 fine_end, mean_flag, square_flag})
    );

    band_search search (
        .clk(ref_clk), .rst(rst), .start(search_start), .word(word),
        .spread_depth(spread_on ? 23'(spread_step * spread_half) : 23'd0),
        .margin(search_margin), .count(count_fb), .count_busy(count_busy), .count_run(count_run),
        .band(search_band), .done(search_done), .failed(search_failed), .reason(search_reason),
        .count_below(count_below), .count_above(count_above), .count_error(count_error)
    );

    // Start acquisition from a fine word that cancels the kept band's count
    // error through the preset DCO gain, because the pull-in alone cannot slew
    // across a count step at the lowest DCO gain. One count is 0.04 of N, so
    // the word moves by count_error * DCO gain / 6400, taken as * 2621 / 2^24.
    // The result is stable from the end of the search, at least 64 cycles
    // before ACQUIRE, so it crosses to clk_fb as a level.
    logic signed [33:0] start_product;
    logic signed [45:0] start_scaled;
    logic signed [22:0] start_level;
    logic        [8:0]  fine_start;

    assign start_level = 23'(start_scaled >>> 24) + 23'(dco_preset);

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            start_product <= '0;
            start_scaled  <= '0;
            fine_start    <= 9'd256;
        end else begin
            start_product <= count_error * $signed({1'b0, dco_gain_preset});
            start_scaled  <= start_product * 46'sd2621;
            fine_start    <= start_level < 0 ? 9'd0 : start_level > 511 ? 9'd511 : 9'(start_level);
        end
    end

    sequencer steps (
        .clk(ref_clk), .rst(rst), .enable(enable), .preset_start(preset_start),
        .bias_wait(bias_wait), .settings_pending(settings_pending), .preset_band(preset_band),
        .preset_trim(preset_trim), .dco_running(dco_running), .dco_stopped(dco_stopped),
        .search_done(search_done), .search_failed(search_failed), .search_reason(search_reason),
        .search_band(search_band), .ramp_ok(ramp_ok), .locked(locked), .tdc_done(tdc_done),
        // The measured gains hold still once their done flags are set, and the
        // sequencer reads them only after the synchronized dco_done.
        .dco_done(dco_done), .dco_valid(dco_gain_measured != '0), .tdc_valid(tdc_gain_measured != '0),
        .lms_settled(lms_settled), .lms_failed(lms_failed), .bias_en(bias_en), .band(band_ref),
        .trim(trim_ref), .trim_mode(trim_mode_ref), .search_start(search_start),
        .loop_run(loop_run), .gear(gear), .pull(pull), .measure_tdc(measure_tdc), .measure_dco(measure_dco),
        .use_dco_measured(use_dco_measured), .use_measured(use_measured), .normalize(normalize), .lms_run(lms_run), .lms_load(lms_load),
        .training(training), .acquisition(acquisition), .tracking(tracking), .state_code(state_code), .failure(failure)
    );

    // The band search drives the band while it runs, the sequencer after it.
    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst)
            band <= 5'd16;
        else
            band <= search_start ? search_band : band_ref;
    end

    // sequencer levels to clk_fb
    logic loop_run_fb, gear_fb, pull_fb, measure_tdc_fb, measure_dco_fb, use_dco_measured_fb, use_measured_fb;
    logic normalize_fb, lms_run_fb;
    logic lms_load_fb, training_fb_level, acquisition_fb, spread_fb, count_run_fb, count_mode_fb, trim_mode_fb;
    logic [3:0] trim_fb;
    logic [8:0] fine_start_fb;

    sync_level #(.WIDTH(9)) fine_start_to_fb (
        .clk(clk_fb), .rst(rst), .level(fine_start), .synced(fine_start_fb)
    );

    sync_level #(.WIDTH(20)) levels_to_fb (
        .clk(clk_fb), .rst(rst),
        .level({loop_run, gear, pull, measure_tdc, measure_dco, use_dco_measured, use_measured, normalize, lms_run, lms_load,
                training, acquisition, spread_on && tracking, count_run, search_start, trim_mode_ref, trim_ref}),
        .synced({loop_run_fb, gear_fb, pull_fb, measure_tdc_fb, measure_dco_fb, use_dco_measured_fb, use_measured_fb,
                 normalize_fb, lms_run_fb,
                 lms_load_fb, training_fb_level, acquisition_fb, spread_fb, count_run_fb, count_mode_fb,
                 trim_mode_fb, trim_fb})
    );

    // loop datapath
    logic signed [4:0] error;
    logic              ready, skipped;

    loop_core core (
        .clk_fb(clk_fb), .rst(rst), .q(q), .ramp_time(ramp_time), .configured(configured),
        .word(word_fb), .training_offset(training_fb), .spread_step(step_fb), .spread_half(half_fb),
        .kp_acquire(kp_acquire_fb), .ki_acquire(ki_acquire_fb), .kp_track(kp_track_fb),
        .ki_track(ki_track_fb), .fine_preset(fine_fb), .fine_offset(offset_fb), .pos_preset(pos_fb),
        .neg_preset(neg_fb), .dco_preset(loop_run_fb && normalize_fb ? fine_start_fb : dco_preset_fb),
        .loop_sign(loop_sign_fb),
        .trim_early(early_fb), .trim_late(late_fb), .lms_shift(shift_fb),
        .dco_gain_preset(dco_gain_fb), .tdc_gain_preset(tdc_gain_fb), .mean_limit(mean_limit_fb),
        .square_limit(square_limit_fb), .loop_run(loop_run_fb), .gear(gear_fb), .pull(pull_fb),
        .measure_tdc(measure_tdc_fb), .measure_dco(measure_dco_fb), .normalize(normalize_fb),
        .use_dco_measured(use_dco_measured_fb), .use_measured(use_measured_fb),
        .lms_run(lms_run_fb), .lms_load(lms_load_fb), .training(training_fb_level),
        .acquisition(acquisition_fb),
        .spread_run(spread_fb), .count_run(count_run_fb), .count_mode(count_mode_fb),
        .trim_in(trim_fb), .trim_mode_in(trim_mode_fb), .modulus(modulus), .coarse(coarse),
        .sign(sign), .fine_dtc(fine_dtc), .dco_fine(dco_fine), .trim(trim), .trim_mode(trim_mode),
        .error(error), .skipped(skipped), .ready(ready), .ramp_ok(ramp_ok_fb), .count(count_fb),
        .count_busy(count_busy_fb), .fine_end(fine_end_fb), .tdc_done(tdc_done_fb),
        .dco_done(dco_done_fb), .tdc_gain_measured(tdc_gain_measured),
        .dco_gain_measured(dco_gain_measured), .fine_gain(fine_gain), .gain_pos(gain_pos),
        .gain_neg(gain_neg), .lms_settled(lms_settled_fb), .lms_failed(lms_failed_fb),
        .monitor_mean(monitor_mean), .monitor_square(monitor_square), .mean_flag(mean_flag_fb),
        .square_flag(square_flag_fb)
    );

    // Restart the lock count when the gain measurements on the training word end, so that
    // LOCKED needs a full count on the commanded word after the training word.
    lock_detect detector (
        .clk_fb(clk_fb), .ref_clk(ref_clk), .rst(rst), .error(error),
        .valid(ready && !(training_fb_level && (measure_tdc_fb || measure_dco_fb))),
        .hold(skipped),
        .lock_count(lock_count_fb), .clear(clear), .armed(tracking), .lock_fb(lock_fb), .lock(lock), .lol(lol),
        .ref_stopped(ref_stopped), .dco_stopped(dco_stopped), .dco_running(dco_running)
    );

    // loop results to ref_clk as one held word, refreshed whenever it changes
    logic [111:0] results_fb, results_ref;

    assign results_fb = {monitor_square, monitor_mean, tdc_gain_measured, dco_gain_measured,
                         fine_gain, gain_pos, gain_neg};

    sync_word #(.WIDTH(112)) results_cross (
        .source_clk(clk_fb), .source_rst(rst), .source_word(results_fb), .busy(), .pending(),
        .target_clk(ref_clk), .target_rst(rst), .target_reset_value('0),
        .target_word(results_ref), .target_loaded()
    );

    // status words
    logic ref_stopped_ref, lol_ref;

    sync_level #(.WIDTH(2)) flags_to_ref (
        .clk(ref_clk), .rst(rst), .level({ref_stopped, lol}), .synced({ref_stopped_ref, lol_ref})
    );

    assign status        = {15'd0, dco_stopped, ref_stopped_ref, lms_failed, square_flag, mean_flag,
                            fine_end, 1'b0, lol_ref, lock, failure, state_code};
    assign monitor_word  = results_ref[111:80];
    assign measured_word = results_ref[79:48];
    assign search_word   = {count_above, 4'd0, count_below, 3'd0, band};
    assign fine_word     = {16'd0, results_ref[47:32]};
    assign branch_word   = results_ref[31:0];

endmodule
