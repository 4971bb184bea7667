// Phase-error monitor

module monitor (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,
    input  logic signed [4:0]  error,        // TDC LSB, captured word
    input  logic        [7:0]  mean_limit,   // LSB, 4 fraction bits
    input  logic        [15:0] square_limit, // LSB squared, 8 fraction bits
    output logic signed [15:0] mean,         // LSB, 8 fraction bits
    output logic        [15:0] square,       // LSB squared, 8 fraction bits
    output logic               mean_flag,
    output logic               square_flag
);

    localparam int WEIGHT = 8;   // exponential weight 2^-8
    localparam int EXTRA  = 16;  // fraction bits kept in the averages

    logic signed [24:0] mean_work;
    logic        [23:0] square_work;
    logic signed [24:0] sample;
    logic        [23:0] power;
    logic        [15:0] magnitude;

    assign sample = 25'(error) <<< EXTRA;
    assign power  = 24'(error * error) << EXTRA;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            mean_work   <= '0;
            square_work <= '0;
        end else if (enable) begin
            mean_work   <= mean_work + ((sample - mean_work) >>> WEIGHT);
            square_work <= 24'($signed({1'b0, square_work}) +
                              (($signed({1'b0, power}) - $signed({1'b0, square_work})) >>> WEIGHT));
        end
    end

    assign mean      = 16'(mean_work >>> (EXTRA - 8));
    assign square    = 16'(square_work >> (EXTRA - 8));
    assign magnitude = mean < 0 ? 16'(-mean) : 16'(mean);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            mean_flag   <= 1'b0;
            square_flag <= 1'b0;
        end else begin
            mean_flag   <= magnitude > {4'd0, mean_limit, 4'd0};
            square_flag <= square > square_limit;
        end
    end

endmodule
