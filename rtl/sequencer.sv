// Start-up sequencer

module sequencer (
    input  logic        clk,            // ref_clk
    input  logic        rst,
    input  logic        enable,
    input  logic        preset_start,   // skip band search, trim, gain measurement and LMS
    input  logic [7:0]  bias_wait,      // 16 reference cycles a step
    input  logic        settings_pending,
    input  logic [4:0]  preset_band,
    input  logic [3:0]  preset_trim,
    input  logic        dco_running,
    input  logic        dco_stopped,
    input  logic        search_done,
    input  logic        search_failed,
    input  logic [1:0]  search_reason,
    input  logic [4:0]  search_band,
    input  logic        ramp_ok,
    input  logic        locked,
    input  logic        tdc_done,
    input  logic        dco_done,
    input  logic        dco_valid,      // measured DCO gain nonzero
    input  logic        tdc_valid,      // measured TDC gain nonzero
    input  logic        lms_settled,
    input  logic        lms_failed,
    output logic        bias_en,
    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic        trim_mode,
    output logic        search_start,
    output logic        loop_run,
    output logic        gear,
    output logic        pull,
    output logic        measure_tdc,
    output logic        measure_dco,
    output logic        use_dco_measured,
    output logic        use_measured,
    output logic        normalize,
    output logic        lms_run,
    output logic        lms_load,
    output logic        training,
    output logic        acquisition,
    output logic        tracking,
    output logic [3:0]  state_code,
    output logic [3:0]  failure
);

    typedef enum logic [3:0] {
        IDLE = 4'd0, BIAS = 4'd1, DCO_START = 4'd2, BAND = 4'd3, TRIM = 4'd4,
        ACQUIRE = 4'd5, MEASURE_TDC = 4'd6, MEASURE_DCO = 4'd7, TRAIN = 4'd8,
        TRACK = 4'd9, LOCKED = 4'd10, FAILED = 4'd15
    } state_t;

    // failure codes
    localparam logic [3:0] NO_DCO = 4'd1, NO_COUNT = 4'd2, BELOW_BANDS = 4'd3, ABOVE_BANDS = 4'd4,
                           NO_TRIM = 4'd5, NO_ACQUIRE = 4'd6, NO_TDC_GAIN = 4'd7,
                           NO_DCO_GAIN = 4'd8, LMS_RANGE = 4'd9, LMS_UNSETTLED = 4'd10,
                           NO_TRACK = 4'd11, DCO_LOST = 4'd12;

    // time-outs in reference cycles
    localparam int DCO_TIMEOUT     = 512;
    localparam int SEARCH_TIMEOUT  = 8192;
    localparam int TRIM_SETTLE     = 64;
    localparam int PULL_CYCLES     = 1024;
    localparam int ACQUIRE_TIMEOUT = 4096;
    localparam int MEASURE_TIMEOUT = 2048;
    localparam int LMS_TIMEOUT     = 16384;
    localparam int LMS_MINIMUM     = 2048;

    state_t      state;
    logic [15:0] timer;
    logic        preset_mode;
    logic        trained;

    assign state_code = state;

    // tracking is set with the move to LOCKED rather than decoded from the state a cycle later,
    // because it arms the lock pin and would otherwise hold it back a reference cycle.

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state        <= IDLE;
            timer        <= '0;
            preset_mode  <= 1'b0;
            trained      <= 1'b0;
            failure      <= '0;
            bias_en      <= 1'b0;
            band         <= 5'd16;
            trim         <= 4'd0;
            trim_mode    <= 1'b0;
            search_start <= 1'b0;
            use_dco_measured <= 1'b0;
            use_measured <= 1'b0;
            tracking     <= 1'b0;
        end else if (!enable) begin
            state        <= IDLE;
            timer        <= '0;
            trained      <= 1'b0;
            failure      <= '0;
            bias_en      <= 1'b0;
            trim_mode    <= 1'b0;
            search_start <= 1'b0;
            use_dco_measured <= 1'b0;
            use_measured <= 1'b0;
            tracking     <= 1'b0;
            preset_mode  <= preset_start;
            band         <= preset_band;
            trim         <= preset_trim;
        end else if (state != IDLE && state != BIAS && state != DCO_START && state != FAILED &&
                     dco_stopped) begin
            state    <= FAILED;
            failure  <= DCO_LOST;
            tracking <= 1'b0;
        end else begin
            timer <= timer + 16'd1;
            case (state)
                IDLE: begin
                    bias_en     <= 1'b1;
                    timer       <= '0;
                    trained     <= 1'b0;
                    preset_mode <= preset_start;
                    band        <= preset_band;
                    trim        <= preset_trim;
                    state       <= BIAS;
                end

                BIAS:
                    if (timer >= {4'd0, bias_wait, 4'd0}) begin
                        timer <= '0;
                        state <= DCO_START;
                    end

                // go on once clk_fb runs and the loop domain holds the latest settings
                DCO_START:
                    if (dco_running && !settings_pending) begin
                        timer        <= '0;
                        if (preset_mode)
                            state <= ACQUIRE;
                        else
                            state <= BAND;
                        search_start <= !preset_mode;
                    end else if (timer == 16'(DCO_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_DCO;
                    end

                BAND: begin
                    band <= search_band;
                    if (search_failed) begin
                        state   <= FAILED;
                        failure <= search_reason == 2'd2 ? BELOW_BANDS
                                 : search_reason == 2'd3 ? ABOVE_BANDS : NO_COUNT;
                    end else if (search_done) begin
                        timer        <= '0;
                        search_start <= 1'b0;
                        trim         <= 4'd0;
                        trim_mode    <= 1'b1;
                        state        <= TRIM;
                    end else if (timer == 16'(SEARCH_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_COUNT;
                    end
                end

                // keep the first code, from the fastest, whose crossing lands in the window
                TRIM:
                    if (timer == 16'(TRIM_SETTLE)) begin
                        timer <= '0;
                        if (ramp_ok) begin
                            trim_mode <= 1'b0;
                            state     <= ACQUIRE;
                        end else if (trim == 4'd15) begin
                            trim_mode <= 1'b0;
                            state     <= FAILED;
                            failure   <= NO_TRIM;
                        end else begin
                            trim <= trim + 4'd1;
                        end
                    end

                // pull in with the boosted proportional path, then lock without it
                ACQUIRE:
                    if (locked && (preset_mode || timer > 16'(PULL_CYCLES))) begin
                        timer <= '0;
                        if (preset_mode) begin
                            state    <= LOCKED;
                            tracking <= 1'b1;
                        end else
                            state <= MEASURE_DCO;
                    end else if (timer == 16'(ACQUIRE_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_ACQUIRE;
                    end


                // The first measurement runs before the branch gains are trained and can be off
                // by over 10%, so the DCO gain is measured again on the training word after the LMS.
                MEASURE_DCO:
                    if (dco_done) begin
                        timer <= '0;
                        if (dco_valid) begin
                            use_dco_measured <= 1'b1;
                            if (trained)
                                state <= TRACK;
                            else
                                state <= TRAIN;
                        end else begin
                            state   <= FAILED;
                            failure <= NO_DCO_GAIN;
                        end
                    end else if (timer == 16'(MEASURE_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_DCO_GAIN;
                    end

                TRAIN:
                    if (lms_failed) begin
                        state   <= FAILED;
                        failure <= LMS_RANGE;
                    end else if (lms_settled && timer >= 16'(LMS_MINIMUM)) begin
                        timer   <= '0;
                        trained <= 1'b1;
                        state   <= MEASURE_TDC;
                    end else if (timer == 16'(LMS_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= LMS_UNSETTLED;
                    end

                // Measure the TDC gain after the LMS, because an untrained fine gain
                // saturates the TDC word and shrinks the correlation.
                MEASURE_TDC:
                    if (tdc_done) begin
                        timer <= '0;
                        if (tdc_valid) begin
                            use_measured <= 1'b1;
                            state        <= MEASURE_DCO;
                        end else begin
                            state   <= FAILED;
                            failure <= NO_TDC_GAIN;
                        end
                    end else if (timer == 16'(MEASURE_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_TDC_GAIN;
                    end
                TRACK:
                    if (locked && timer > 16'(PULL_CYCLES)) begin
                        timer    <= '0;
                        state    <= LOCKED;
                        tracking <= 1'b1;
                    end else if (timer == 16'(ACQUIRE_TIMEOUT)) begin
                        state   <= FAILED;
                        failure <= NO_TRACK;
                    end

                LOCKED:
                    timer <= '0;

                default:
                    timer <= '0;
            endcase
        end
    end

    // levels to the loop domain
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            loop_run    <= 1'b0;
            gear        <= 1'b0;
            pull        <= 1'b0;
            measure_tdc <= 1'b0;
            measure_dco <= 1'b0;
            lms_run     <= 1'b0;
            lms_load    <= 1'b1;
            training    <= 1'b0;
            acquisition <= 1'b0;
            normalize   <= 1'b0;
        end else begin
            loop_run    <= state >= ACQUIRE && state <= LOCKED;
            // TRACK returns to the commanded word in the acquisition gear, because the word
            // step leaves the error of the first DCO-gain measurement, which the tracking gear
            // slews too slowly.
            gear        <= !preset_mode && state == LOCKED;
            // TRAIN and TRACK pull in too, with the LMS held, because the first DCO-gain
            // measurement can leave the steps to and from the training word several MHz short.
            pull        <= !preset_mode && (state == ACQUIRE || state == TRAIN || state == TRACK) &&
                           timer < 16'(PULL_CYCLES);
            measure_tdc <= state == MEASURE_TDC;
            measure_dco <= state == MEASURE_DCO;
            // Hold the LMS outside TRAIN, because a mean error in lock, as in a drift
            // ramp or after the word changes, walks the sign-data branch gains.
            lms_run     <= !preset_mode && state == TRAIN && timer >= 16'(PULL_CYCLES);
            lms_load    <= preset_mode || state < MEASURE_TDC || (state == MEASURE_DCO && !trained) ||
                           state == FAILED;
            training    <= state == TRAIN || state == MEASURE_TDC || (state == MEASURE_DCO && trained);
            // A normal start acquires and first measures the DCO gain on N rounded to a quarter,
            // because words such as 29.6 and 30.8 give no comparison without a coarse step.
            acquisition <= !preset_mode && (state == ACQUIRE || (state == MEASURE_DCO && !trained));
            normalize   <= !preset_mode;
        end
    end

endmodule
