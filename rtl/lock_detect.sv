// Lock detector

module lock_detect (
    input  logic              clk,
    input  logic              rst,
    input  logic signed [4:0] error,
    input  logic              valid,
    input  logic        [9:0] lock_count,
    output logic              lock
);

    localparam int WINDOW = 4;
    localparam int MISS_LIMIT = 4;

    logic       in_window;
    logic [9:0] hits;
    logic [2:0] misses;

    assign in_window = error >= -WINDOW && error <= WINDOW;

    // count runs in_window and outside the window
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            lock   <= 1'b0;
            hits   <= '0;
            misses <= '0;
        end else if (!valid) begin
            hits   <= hits;
            misses <= misses;
        end else if (!lock) begin
            misses <= '0;
            if (!in_window)
                hits <= '0;
            else if (hits + 10'd1 >= lock_count)
                lock <= 1'b1;
            else
                hits <= hits + 10'd1;
        end else begin
            hits <= '0;
            if (in_window)
                misses <= '0;
            else if (misses + 3'd1 >= 3'(MISS_LIMIT))
                lock <= 1'b0;
            else
                misses <= misses + 3'd1;
        end
    end

endmodule
