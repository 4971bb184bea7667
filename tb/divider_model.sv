// Behavioural multi-modulus divider
`timescale 1ps/1ps

module divider_model #(
    parameter int LOAD_LATENCY = 0,
    parameter logic [5:0] HIGH_PERIODS = 6'd14,    // as the mmd block holds div
    parameter logic [5:0] FIRST_MODULUS = 6'd30
) (
    input  logic [6:0] in_bits,
    output logic [0:0] out_bits
);
    logic clk;
    logic [5:0] modulus, count, length, held;

    assign clk = in_bits[6];
    assign modulus = in_bits[5:0];

    initial begin
        count = 6'd0;
        length = FIRST_MODULUS;
        held = FIRST_MODULUS;
        out_bits = 1'b0;
    end

    // count DCO edges, start a cycle on the last one
    always @(posedge clk) begin
        if (count + 6'd1 >= length) begin
            count <= 6'd0;
            length <= (LOAD_LATENCY == 0) ? modulus : held;
            held <= modulus;
            out_bits <= 1'b1;
        end else begin
            count <= count + 6'd1;
            if (count + 6'd1 == HIGH_PERIODS) out_bits <= 1'b0;
        end
    end
endmodule
