// Sign LMS of the DTC gains

module lms #(
    parameter int LAG = 4   // TQ taken on edge j - 1, its error registered on edge j + 3
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,
    input  logic               load,          // take the presets
    input  logic signed [25:0] tq,            // as dtc_code sees it
    input  logic signed [4:0]  error,         // TDC LSB, captured word
    input  logic               loop_sign,     // 1 when a late divider edge reads positive
    input  logic        [3:0]  shift,         // step size, 2^-shift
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

    logic signed [4:0]  step_history [LAG];
    logic        [2:0]  remainder_history [LAG];
    logic [LAG-1:0]     moved_history;
    logic signed [4:0]  step_now, step_then;
    logic        [2:0]  remainder_now, remainder_then;
    logic signed [27:0] update, coarse_update, fine_move;
    logic               coarse;
    logic        [2:0]  stage;
    logic        [27:0] fine_work, pos_work, neg_work;
    logic        [15:0] fine_mark, pos_mark, neg_mark;
    logic        [10:0] window_count;

    // regressors of this TQ: coarse step and the fine share's position
    assign step_now      = 5'(tq >>> 21);
    assign remainder_now = tq[20:18];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int i = 0; i < LAG; i++) begin
                step_history[i]      <= '0;
                remainder_history[i] <= '0;
            end
            moved_history <= '0;
        end else begin
            step_history[0]      <= step_now;
            remainder_history[0] <= remainder_now;
            moved_history[0]     <= remainder_now != remainder_history[0];
            for (int i = 1; i < LAG; i++) begin
                step_history[i]      <= step_history[i-1];
                remainder_history[i] <= remainder_history[i-1];
                moved_history[i]     <= moved_history[i-1];
            end
        end
    end

    assign step_then      = step_history[LAG-1];
    assign stepped        = step_then != '0;
    assign remainder_then = remainder_history[LAG-1];

    // A positive error in the loop's sense means the reference was delayed too little.
    assign update = (loop_sign ? -28'(error) : 28'(error)) <<< (EXTRA - shift);

    // sign steps of the coarse stages
    assign coarse        = stage != '0;
    assign coarse_update = error == '0 ? '0
                         : (error[4] != loop_sign ? -28'sd1 : 28'sd1) <<< (EXTRA + 1 + stage);
    assign fine_move     = remainder_then[2] ? coarse_update : -coarse_update;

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
                pos_work  <= pos_work + fine_move - (step_then > 0 ? coarse_update : '0);
                neg_work  <= neg_work + fine_move + (step_then < 0 ? coarse_update : '0);
            end else if (step_then > 0)
                pos_work <= pos_work - coarse_update;
            else if (step_then < 0)
                neg_work <= neg_work + coarse_update;
        end else if (enable && !failed && error != 5'sd8 && error != -5'sd8) begin
            // A saturated TDC word says nothing of the gains, so it is skipped.
            // fine gain against the sign of the fine share about its mid-point, held while it stands still
            if (moved_history[LAG-1])
                fine_work <= remainder_then[2] ? fine_work + update : fine_work - update;
            // each branch gain against the sign of its own step
            if (step_then > 0)
                pos_work <= pos_work - update;
            else if (step_then < 0)
                neg_work <= neg_work + update;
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
            if (outside(fine_gain, fine_preset) || outside(gain_pos, pos_preset) ||
                outside(gain_neg, neg_preset))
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
