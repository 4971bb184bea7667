// Sign LMS of the DTC gains

module lms #(
    parameter int LAG = 4   // TQ taken on edge j - 1, its error registered on edge j + 3
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,
    input  logic               load,          // take the presets
    input  logic signed [25:0] tq,            // as dtc_code sees it
    input  logic signed [4:0]  step_now,      // dtc_code's coarse step of this TQ
    input  logic               upper_then,    // the fine share of the step one edge earlier in its upper half
    input  logic signed [4:0]  error,         // TDC LSB, captured word
    input  logic               loop_sign,     // 1 when a late divider edge reads positive
    input  logic        [3:0]  shift,         // step size, 2^-shift
    input  logic        [8:0]  fine_offset,
    input  logic        [15:0] fine_preset,
    input  logic        [15:0] pos_preset,
    input  logic        [15:0] neg_preset,
    output logic        [15:0] fine_gain,     // codes per DCO period, 4 fraction bits
    output logic        [15:0] gain_pos,
    output logic        [15:0] gain_neg,
    output logic               settled,
    output logic               failed,
    output logic               stepped      // the error's own TQ took a coarse step
);

    localparam int EXTRA  = 12;
    localparam int WINDOW = 1024;
    localparam int QUIET  = 32;   // gain LSB (2 codes a period) allowed over one window
    localparam int STAGES = 4;    // sign-sign windows of 32, 16, 8 and 4 gain LSB a step
    localparam int TDC_END = 8;
    localparam int REACH  = (511 - 9) * 128;   // in 1/128 code, 9 codes kept for the dither and carry

    logic signed [4:0]  step_history [LAG];
    logic [LAG-1:0]     upper_history, moved_history;
    logic        [2:0]  remainder_last;
    logic signed [4:0]  step_then, step_before;
    logic signed [4:0]  error_before;
    logic               upper_used;
    logic signed [5:0]  change;
    logic signed [4:0]  rise_pos, rise_neg;
    logic signed [27:0] update, change_update, coarse_update, fine_move;
    logic signed [27:0] pos_move, neg_move;
    logic               coarse;
    logic        [2:0]  stage;
    logic        [27:0] fine_work, pos_work, neg_work;
    logic        [15:0] fine_mark, pos_mark, neg_mark;
    logic        [10:0] window_count;

    // regressors, LAG edges deep to meet their error
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int i = 0; i < LAG; i++)
                step_history[i] <= '0;
            upper_history  <= '0;
            moved_history  <= '0;
            remainder_last <= '0;
            step_before    <= '0;
            error_before   <= '0;
        end else begin
            step_history[0]  <= step_now;
            upper_history[1] <= upper_then;
            moved_history[0] <= tq[20:18] != remainder_last;
            remainder_last   <= tq[20:18];
            for (int i = 1; i < LAG; i++) begin
                step_history[i]  <= step_history[i-1];
                moved_history[i] <= moved_history[i-1];
            end
            for (int i = 2; i < LAG; i++)
                upper_history[i] <= upper_history[i-1];
            step_before  <= step_then;
            error_before <= error;
        end
    end

    assign step_then  = step_history[LAG-1];
    assign stepped    = step_then != '0;
    assign upper_used = upper_history[LAG-1];

    // Each branch is regressed on the change of its own step from the comparison before, against
    // the change of the error, so a phase offset that the loop holds moves neither branch.
    assign change   = 6'(error) - 6'(error_before);
    assign rise_pos = (step_then > 0 ? step_then : 5'sd0) - (step_before > 0 ? step_before : 5'sd0);
    assign rise_neg = (step_then < 0 ? step_then : 5'sd0) - (step_before < 0 ? step_before : 5'sd0);

    // A positive error in the loop's sense means the reference was delayed too little.
    assign update        = (loop_sign ? -28'(error) : 28'(error)) <<< (EXTRA - shift);
    assign change_update = (loop_sign ? -28'(change) : 28'(change)) <<< (EXTRA - shift);

    // sign steps of the coarse stages
    assign coarse        = stage != '0;
    assign coarse_update = error == '0 ? '0
                         : (error[4] != loop_sign ? -28'sd1 : 28'sd1) <<< (EXTRA + 1 + stage);
    assign fine_move     = upper_used ? coarse_update : -coarse_update;

    // branch moves: the step change times the sign step in the coarse stages, its sign later
    logic signed [27:0] pos_shifted, neg_shifted;
    logic               change_flip;

    assign change_flip = (change < 0) != loop_sign;

    assign pos_shifted = 28'(rise_pos) <<< (EXTRA + 1 + stage);
    assign neg_shifted = 28'(rise_neg) <<< (EXTRA + 1 + stage);

    always_comb begin
        if (coarse) begin
            pos_move = change == '0 ? '0 : change_flip ? -pos_shifted : pos_shifted;
            neg_move = change == '0 ? '0 : change_flip ? -neg_shifted : neg_shifted;
        end else begin
            pos_move = rise_pos > 0 ? change_update : rise_pos < 0 ? -change_update : '0;
            neg_move = rise_neg > 0 ? change_update : rise_neg < 0 ? -change_update : '0;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            fine_work <= '0;
            pos_work  <= '0;
            neg_work  <= '0;
        end else if (load) begin
            fine_work <= {fine_preset, 12'd0};
            pos_work  <= {pos_preset, 12'd0};
            neg_work  <= {neg_preset, 12'd0};
        end else if (enable && !failed && coarse) begin
            // The branch gains follow each fine-gain step, because a branch moved against the
            // other looks to the loop like a phase offset and is slow to come back.
            if (moved_history[LAG-1]) begin
                fine_work <= fine_work + fine_move;
                pos_work  <= pos_work + fine_move - pos_move;
                neg_work  <= neg_work + fine_move - neg_move;
            end else begin
                pos_work <= pos_work - pos_move;
                neg_work <= neg_work - neg_move;
            end
        end else if (enable && !failed && error != 5'(TDC_END) && error != -5'(TDC_END)) begin
            // A saturated TDC word says nothing of the gains, so it is skipped, and so is a
            // branch change measured from one.
            // fine gain against the sign of the fine share about its mid-point, held while it stands still
            if (moved_history[LAG-1])
                fine_work <= upper_used ? fine_work + update : fine_work - update;
            if (error_before != 5'(TDC_END) && error_before != -5'(TDC_END)) begin
                pos_work <= pos_work - pos_move;
                neg_work <= neg_work - neg_move;
            end
        end
    end

    assign fine_gain = fine_work[27:12];
    assign gain_pos  = pos_work[27:12];
    assign gain_neg  = neg_work[27:12];

    // settle and range checks over fixed windows
    function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic logic outside(input logic [15:0] gain, input logic [15:0] preset);
        return gain < (preset >> 1) || {1'b0, gain} > {preset, 1'b0};
    endfunction

    // Largest fine code that the gains ask for, in 1/128 code: the offset, the shortfall of a
    // short negative branch at m = -9, and the longest fine share.
    logic signed [22:0] shortfall, long_share, branch_share, share, reach;

    assign shortfall    = 23'sd8 * $signed({7'd0, fine_gain}) - 23'sd9 * $signed({7'd0, gain_neg});
    assign long_share   = 23'sd8 * $signed({7'd0, fine_gain}) - 23'sd9 * $signed({7'd0, gain_pos});
    assign branch_share = gain_pos > gain_neg ? $signed({7'd0, gain_pos}) : $signed({7'd0, gain_neg});
    assign share        = long_share > branch_share ? long_share : branch_share;
    assign reach        = $signed({7'd0, fine_offset, 7'd0}) + (shortfall > 0 ? shortfall : 23'sd0) + share;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window_count <= '0;
            stage        <= 3'(STAGES);
            fine_mark    <= '0;
            pos_mark     <= '0;
            neg_mark     <= '0;
            settled      <= 1'b0;
            failed       <= 1'b0;
        end else if (load || !enable) begin
            window_count <= '0;
            stage        <= 3'(STAGES);
            fine_mark    <= fine_preset;
            pos_mark     <= pos_preset;
            neg_mark     <= neg_preset;
            settled      <= 1'b0;
            if (load) failed <= 1'b0;
        end else begin
            if (outside(fine_gain, fine_preset) || outside(gain_pos, fine_gain) ||
                outside(gain_neg, fine_gain) || reach > REACH)
                failed <= 1'b1;
            window_count <= window_count + 11'd1;
            if (window_count == 11'(WINDOW - 1)) begin
                window_count <= '0;
                if (coarse)
                    stage <= stage - 3'd1;
                settled <= !coarse &&
                           distance(fine_gain, fine_mark) <= QUIET &&
                           distance(gain_pos, pos_mark) <= QUIET &&
                           distance(gain_neg, neg_mark) <= QUIET;
                fine_mark <= fine_gain;
                pos_mark  <= gain_pos;
                neg_mark  <= gain_neg;
            end
        end
    end

endmodule
