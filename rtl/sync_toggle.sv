// Toggle synchronizer for events

module sync_toggle (
    input  logic clk,
    input  logic rst,
    input  logic toggle,
    output logic event_seen
);

    logic [2:0] stages;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            stages <= '0;
        else
            stages <= {stages[1:0], toggle};
    end

    assign event_seen = stages[2] ^ stages[1];

endmodule
