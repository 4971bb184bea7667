// Two-flop level synchronizer

module sync_level #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] level,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            first  <= '0;
            synced <= '0;
        end else begin
            first  <= level;
            synced <= first;
        end
    end

endmodule
