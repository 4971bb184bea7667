// DCO band search by counting clk_fb

module band_search (
    input  logic        clk,          // ref_clk
    input  logic        rst,
    input  logic        start,        // level, held for the whole search
    input  logic [29:0] word,         // N, 24 fraction bits
    input  logic [22:0] spread_depth, // 2^-24 units, 0 with spread off
    input  logic [7:0]  margin,       // counts allowed outside the end bands
    input  logic [11:0] count,        // held clk_fb count from the loop domain
    input  logic        count_busy,   // synchronized count enable seen by the loop domain
    output logic        count_run,
    output logic [4:0]  band,
    output logic        done,
    output logic        failed,
    output logic [1:0]  reason,       // 1 no clk_fb, 2 target below band 0, 3 above band 31
    output logic [11:0] count_below,
    output logic [11:0] count_above,
    output logic signed [16:0] count_error   // commanded count less the kept band's, 4 fraction bits
);

    localparam int SETTLE  = 32;
    localparam int WINDOW  = 800;   // reference cycles, so the count is 25 N at modulus 32
    localparam int TIMEOUT = 16;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DRAINING, DECIDE, FINISHED} state_t;

    state_t      state;
    logic [9:0]  timer;
    logic [4:0]  trial, result;
    logic [2:0]  bit_index;
    logic        last_trial, have_below, have_above;
    logic [4:0]  band_below, band_above;
    logic [29:0] center;
    logic [35:0] target_product;
    logic [15:0] target;          // counts, 4 fraction bits
    logic [15:0] target_word;     // the commanded word's count, without the spread
    logic [15:0] measured;
    logic        accepted;

    // target at the centre of the spread range
    assign center         = word - 30'(spread_depth >> 1);
    assign target_product = 36'(center) * 36'd25;
    assign measured       = {count, 4'd0};
    assign accepted       = measured <= target;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            target      <= '0;
            target_word <= '0;
        end else begin
            target      <= 16'(target_product >> 20);
            target_word <= 16'((36'(word) * 36'd25) >> 20);
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state       <= IDLE;
            timer       <= '0;
            trial       <= '0;
            result      <= '0;
            bit_index   <= '0;
            last_trial  <= 1'b0;
            have_below  <= 1'b0;
            have_above  <= 1'b0;
            band_below  <= '0;
            band_above  <= '0;
            count_below <= '0;
            count_above <= '0;
            count_error <= '0;
            count_run   <= 1'b0;
            band        <= 5'd16;
            done        <= 1'b0;
            failed      <= 1'b0;
            reason      <= '0;
        end else if (!start) begin
            state     <= IDLE;
            count_run <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
            reason    <= '0;
        end else begin
            case (state)
                IDLE: begin
                    trial      <= 5'd16;
                    band       <= 5'd16;
                    result     <= '0;
                    bit_index  <= 3'd4;
                    last_trial <= 1'b0;
                    have_below <= 1'b0;
                    have_above <= 1'b0;
                    timer      <= '0;
                    state      <= SETTLING;
                end

                // let the DCO settle on the trial band
                SETTLING: begin
                    band  <= trial;
                    timer <= timer + 10'd1;
                    if (timer == 10'(SETTLE - 1)) begin
                        timer     <= '0;
                        count_run <= 1'b1;
                        state     <= COUNTING;
                    end
                end

                // open the window and check that the loop domain follows it
                COUNTING: begin
                    timer <= timer + 10'd1;
                    if (timer == 10'(TIMEOUT) && !count_busy) begin
                        failed <= 1'b1;
                        reason <= 2'd1;
                        state  <= FINISHED;
                    end else if (timer == 10'(WINDOW - 1)) begin
                        timer     <= '0;
                        count_run <= 1'b0;
                        state     <= DRAINING;
                    end
                end

                // the count is held once the loop domain drops its enable
                DRAINING: begin
                    timer <= timer + 10'd1;
                    if (!count_busy) begin
                        timer <= '0;
                        state <= DECIDE;
                        if (accepted) begin
                            result      <= trial;
                            have_below  <= 1'b1;
                            band_below  <= trial;
                            count_below <= count;
                        end else begin
                            have_above  <= 1'b1;
                            band_above  <= trial;
                            count_above <= count;
                        end
                    end else if (timer == 10'(TIMEOUT)) begin
                        failed <= 1'b1;
                        reason <= 2'd1;
                        state  <= FINISHED;
                    end
                end

                // next trial, then the nearer of the two bracketing bands
                DECIDE: begin
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        trial     <= result | (5'd1 << (bit_index - 3'd1));
                        state     <= SETTLING;
                    end else if (!have_below && !last_trial) begin
                        // band 0 is never a trial of the binary search
                        last_trial <= 1'b1;
                        trial      <= 5'd0;
                        state      <= SETTLING;
                    end else begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        if (!have_below) begin
                            band        <= 5'd0;
                            count_error <= $signed({1'b0, target_word}) - $signed({1'b0, measured_above()});
                            if (measured_above() > target + {4'd0, margin, 4'd0}) begin
                                failed <= 1'b1;
                                reason <= 2'd2;
                            end
                        end else if (!have_above) begin
                            band        <= 5'd31;
                            count_error <= $signed({1'b0, target_word}) - $signed({1'b0, count_below, 4'd0});
                            if ({4'd0, count_below, 4'd0} + {4'd0, margin, 4'd0} < target) begin
                                failed <= 1'b1;
                                reason <= 2'd3;
                            end
                        end else if (target - {count_below, 4'd0} <= measured_above() - target) begin
                            band        <= band_below;
                            count_error <= $signed({1'b0, target_word}) - $signed({1'b0, count_below, 4'd0});
                        end else begin
                            band        <= band_above;
                            count_error <= $signed({1'b0, target_word}) - $signed({1'b0, measured_above()});
                        end
                    end
                end

                default: done <= !failed;
            endcase
        end
    end

    function automatic logic [15:0] measured_above();
        return {count_above, 4'd0};
    endfunction

endmodule
