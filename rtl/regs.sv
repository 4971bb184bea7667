// APB3 register block

module regs (
    input  logic        clk,              // ref_clk
    input  logic        rst,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        enable,
    output logic        preset_start,
    output logic        spread_on,
    output logic [7:0]  bias_wait,
    output logic [3:0]  lms_shift,
    output logic        clear,

    // loop settings
    output logic [29:0] word,
    output logic [23:0] training_offset,  // signed, from the acquisition word
    output logic [15:0] spread_step,
    output logic [11:0] spread_half,
    output logic [15:0] kp_acquire,
    output logic [15:0] ki_acquire,
    output logic [15:0] kp_track,
    output logic [15:0] ki_track,
    output logic [15:0] fine_gain,
    output logic [8:0]  fine_offset,
    output logic [15:0] gain_pos,
    output logic [15:0] gain_neg,
    output logic [4:0]  preset_band,
    output logic [3:0]  preset_trim,
    output logic [8:0]  preset_fine,
    output logic        loop_sign,
    output logic [9:0]  lock_count,
    output logic [7:0]  search_margin,
    output logic [2:0]  trim_early,
    output logic [2:0]  trim_late,
    output logic [15:0] dco_gain,
    output logic [15:0] tdc_gain,
    output logic [7:0]  mean_limit,
    output logic [15:0] square_limit,

    // status
    input  logic [31:0] status,
    input  logic [31:0] monitor_word,
    input  logic [31:0] measured_word,
    input  logic [31:0] search_word,
    input  logic [31:0] fine_word,
    input  logic [31:0] branch_word
);

    // register addresses
    localparam logic [7:0] CONTROL = 8'h00, FREQUENCY = 8'h04, TRAINING = 8'h08, SPREAD = 8'h0C,
                           ACQUIRE_GAINS = 8'h10, TRACK_GAINS = 8'h14, DTC_GAINS = 8'h18,
                           BRANCH_GAINS = 8'h1C, PRESET = 8'h20, LOCK = 8'h24, TRIM_RULE = 8'h28,
                           GAIN_PRESETS = 8'h2C, MONITOR_LIMITS = 8'h30, STATUS = 8'h40,
                           MONITOR = 8'h44, MEASURED = 8'h48, SEARCH = 8'h4C, FINE_LMS = 8'h50,
                           BRANCH_LMS = 8'h54;

    // N from 29.6 to 30.96, 24 fraction bits
    localparam logic [29:0] WORD_LOW   = 30'd496605594;
    localparam logic [29:0] WORD_HIGH  = 30'd519422607;
    localparam logic [31:0] DEPTH_HIGH = 32'd4194304;   // N / 4, about 0.8%

    logic        access, write, rejected_flag;
    logic        legal;
    logic [31:0] depth;

    assign access = psel && penable;
    assign write  = access && pwrite;
    assign pready = 1'b1;
    assign depth  = pwdata[15:0] * pwdata[27:16];

    // range rules per register
    always @* begin
        case (paddr)
            CONTROL:        legal = pwdata[31:20] == '0 && pwdata[7:5] == '0;
            FREQUENCY:      legal = pwdata[31:30] == '0 && pwdata[29:0] >= WORD_LOW &&
                                    pwdata[29:0] <= WORD_HIGH;
            // within a quarter either way, and not a multiple of 1/8
            TRAINING:       legal = pwdata[31:24] == '0 && pwdata[23] == pwdata[22] && pwdata[20:0] != '0;
            SPREAD:         legal = pwdata[31:28] == '0 && pwdata[27:16] != '0 &&
                                    depth <= DEPTH_HIGH;
            ACQUIRE_GAINS,
            TRACK_GAINS:    legal = pwdata[15:0] != '0 && pwdata[31:16] != '0;
            DTC_GAINS:      legal = pwdata[15:0] != '0 && pwdata[31:25] == '0;
            BRANCH_GAINS:   legal = pwdata[15:0] != '0 && pwdata[31:16] != '0;
            PRESET:         legal = pwdata[30:25] == '0 && pwdata[15:12] == '0 && pwdata[7:5] == '0;
            LOCK:           legal = pwdata[9:0] >= 10'd16 && pwdata[15:10] == '0 &&
                                    pwdata[31:24] == '0;
            TRIM_RULE:      legal = pwdata[2:0] < pwdata[6:4] && pwdata[6:4] <= 3'd5 &&
                                    pwdata[31:7] == '0 && pwdata[3] == 1'b0;
            GAIN_PRESETS:   legal = pwdata[15:0] != '0 && pwdata[31:16] != '0;
            MONITOR_LIMITS: legal = pwdata[31:24] == '0;
            default:        legal = 1'b0;
        endcase
    end

    // A refused write leaves every field as it was.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            enable        <= 1'b0;
            preset_start  <= 1'b0;
            spread_on     <= 1'b0;
            bias_wait     <= 8'd32;
            lms_shift     <= 4'd0;
            clear         <= 1'b0;
            word          <= 30'h1E800000;
            training_offset <= 24'hD631F9;   // -0.1633: 30.3367 at N = 30.5
            spread_step   <= 16'd1638;
            spread_half   <= 12'd1562;
            kp_acquire    <= 16'd7864;
            ki_acquire    <= 16'd236;
            kp_track      <= 16'd4000;
            ki_track      <= 16'd20;
            fine_gain     <= 16'd17904;
            fine_offset   <= 9'd32;
            gain_pos      <= 16'd17904;
            gain_neg      <= 16'd17904;
            preset_band   <= 5'd16;
            preset_trim   <= 4'd8;
            preset_fine   <= 9'd256;
            loop_sign     <= 1'b1;
            lock_count    <= 10'd64;
            search_margin <= 8'd10;
            trim_early    <= 3'd1;
            trim_late     <= 3'd4;
            dco_gain      <= 16'd6324;
            tdc_gain      <= 16'd793;
            mean_limit    <= 8'd32;
            square_limit  <= 16'd4096;
            rejected_flag <= 1'b0;
            pslverr       <= 1'b0;
        end else begin
            clear   <= 1'b0;
            pslverr <= 1'b0;
            if (psel && !penable && pwrite && !legal) begin
                pslverr       <= 1'b1;
                rejected_flag <= 1'b1;
            end
            if (write && legal) begin
                case (paddr)
                    CONTROL: begin
                        enable       <= pwdata[0];
                        preset_start <= pwdata[1];
                        spread_on    <= pwdata[2];
                        clear        <= pwdata[4];
                        bias_wait    <= pwdata[15:8];
                        lms_shift    <= pwdata[19:16];
                        if (pwdata[4]) rejected_flag <= 1'b0;
                    end
                    FREQUENCY:      word          <= pwdata[29:0];
                    TRAINING:       training_offset <= pwdata[23:0];
                    SPREAD:         {spread_half, spread_step} <= pwdata[27:0];
                    ACQUIRE_GAINS:  {ki_acquire, kp_acquire} <= pwdata;
                    TRACK_GAINS:    {ki_track, kp_track} <= pwdata;
                    DTC_GAINS:      {fine_offset, fine_gain} <= pwdata[24:0];
                    BRANCH_GAINS:   {gain_neg, gain_pos} <= pwdata;
                    PRESET: begin
                        preset_band <= pwdata[4:0];
                        preset_trim <= pwdata[11:8];
                        preset_fine <= pwdata[24:16];
                        loop_sign   <= pwdata[31];
                    end
                    LOCK:           {search_margin, lock_count} <= {pwdata[23:16], pwdata[9:0]};
                    TRIM_RULE:      {trim_late, trim_early} <= {pwdata[6:4], pwdata[2:0]};
                    GAIN_PRESETS:   {tdc_gain, dco_gain} <= pwdata;
                    MONITOR_LIMITS: {square_limit, mean_limit} <= pwdata[23:0];
                    default: ;
                endcase
            end
        end
    end

    // read back
    always @* begin
        case (paddr)
            CONTROL:        prdata = {12'd0, lms_shift, bias_wait, 5'd0, spread_on, preset_start, enable};
            FREQUENCY:      prdata = {2'd0, word};
            TRAINING:       prdata = {8'd0, training_offset};
            SPREAD:         prdata = {4'd0, spread_half, spread_step};
            ACQUIRE_GAINS:  prdata = {ki_acquire, kp_acquire};
            TRACK_GAINS:    prdata = {ki_track, kp_track};
            DTC_GAINS:      prdata = {7'd0, fine_offset, fine_gain};
            BRANCH_GAINS:   prdata = {gain_neg, gain_pos};
            PRESET:         prdata = {loop_sign, 6'd0, preset_fine, 4'd0, preset_trim, 3'd0, preset_band};
            LOCK:           prdata = {8'd0, search_margin, 6'd0, lock_count};
            TRIM_RULE:      prdata = {25'd0, trim_late, 1'b0, trim_early};
            GAIN_PRESETS:   prdata = {tdc_gain, dco_gain};
            MONITOR_LIMITS: prdata = {8'd0, square_limit, mean_limit};
            STATUS:         prdata = status | {21'd0, rejected_flag, 10'd0};
            MONITOR:        prdata = monitor_word;
            MEASURED:       prdata = measured_word;
            SEARCH:         prdata = search_word;
            FINE_LMS:       prdata = fine_word;
            BRANCH_LMS:     prdata = branch_word;
            default:        prdata = '0;
        endcase
    end

endmodule
