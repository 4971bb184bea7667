// Held word with a request and acknowledge handshake

module sync_word #(
    parameter int WIDTH = 32
) (
    input  logic             source_clk,
    input  logic             source_rst,
    input  logic [WIDTH-1:0] source_word,
    output logic             busy,
    output logic             pending,     // a change not yet delivered
    input  logic             target_clk,
    input  logic             target_rst,
    input  logic [WIDTH-1:0] target_reset_value,
    output logic [WIDTH-1:0] target_word,
    output logic             target_loaded
);

    logic [WIDTH-1:0] held;
    logic             request, acknowledge, acknowledge_synced, request_seen;

    // capture a changed word and raise the request
    always_ff @(posedge source_clk or posedge source_rst) begin
        if (source_rst) begin
            held    <= '0;
            request <= 1'b0;
        end else if (!busy && held != source_word) begin
            held    <= source_word;
            request <= ~request;
        end
    end

    sync_level back (
        .clk    (source_clk),
        .rst    (source_rst),
        .level  (acknowledge),
        .synced (acknowledge_synced)
    );

    assign busy    = request != acknowledge_synced;
    assign pending = busy || held != source_word;

    // The held word is stable from the request until the acknowledge returns,
    // so the target may load every bit of it on the synchronized request.
    sync_toggle forward (
        .clk        (target_clk),
        .rst        (target_rst),
        .toggle     (request),
        .event_seen (request_seen)
    );

    always_ff @(posedge target_clk or posedge target_rst) begin
        if (target_rst) begin
            target_word   <= target_reset_value;
            acknowledge   <= 1'b0;
            target_loaded <= 1'b0;
        end else begin
            target_loaded <= request_seen;
            if (request_seen) begin
                target_word <= held;
                acknowledge <= ~acknowledge;
            end
        end
    end

endmodule
