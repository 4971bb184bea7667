// Behavioural multi-modulus divider
`timescale 1ps/1ps

module divider_model #(
    parameter int LOAD_LATENCY = 1,
    parameter int HIGH_PERIODS = 12,
    parameter int FIRST_MODULUS = 30
) (
    input  logic [6:0] in_bits,
    output logic [0:0] out_bits
);
    logic clk;
    logic [5:0] modulus;
    int count;
    int length;
    int pending [0:3];

    assign clk = in_bits[6];
    assign modulus = in_bits[5:0];

    initial begin
        count = 0;
        length = FIRST_MODULUS;
        for (int index = 0; index < 4; index++) pending[index] = FIRST_MODULUS;
        out_bits = 1'b0;
    end

    // count DCO edges, start a cycle on the last one
    always @(posedge clk) begin
        count = count + 1;
        if (count >= length) begin
            count = 0;
            pending[LOAD_LATENCY] = modulus;
            length = pending[0];
            for (int index = 0; index < 3; index++) pending[index] = pending[index + 1];
            out_bits <= 1'b1;
        end else if (count == HIGH_PERIODS) begin
            out_bits <= 1'b0;
        end
    end
endmodule
