// Lock detector and clock watchdogs

module lock_detect (
    input  logic              clk_fb,
    input  logic              ref_clk,
    input  logic              rst,
    input  logic signed [4:0] error,
    input  logic              valid,
    input  logic              hold,         // leave this comparison out of the count
    input  logic        [9:0] lock_count,
    input  logic              clear,        // ref_clk pulse, clears the sticky flags
    input  logic              armed,        // ref_clk level, start-up finished
    output logic              lock_fb,      // clk_fb domain
    output logic              lock,
    output logic              lol,
    output logic              ref_stopped,  // clk_fb domain
    output logic              dco_stopped,  // ref_clk domain
    output logic              dco_running   // ref_clk domain
);

    localparam int WINDOW     = 4;
    localparam int MISS_LIMIT = 4;
    localparam int QUIET      = 8;   // cycles of the other clock with no edge

    // clk_fb side: window count
    logic       in_window;
    logic [9:0] hits;
    logic [2:0] misses;

    assign in_window = error >= -WINDOW && error <= WINDOW;

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            lock_fb <= 1'b0;
            hits    <= '0;
            misses  <= '0;
        end else if (ref_stopped) begin
            lock_fb <= 1'b0;
            hits    <= '0;
            misses  <= '0;
        end else if (!valid) begin
            lock_fb <= 1'b0;
            hits    <= '0;
            misses  <= '0;
        end else if (hold) begin
            // keep the count through a comparison left out
        end else if (!lock_fb) begin
            misses <= '0;
            if (!in_window)
                hits <= '0;
            else if (hits + 10'd1 >= lock_count)
                lock_fb <= 1'b1;
            else
                hits <= hits + 10'd1;
        end else begin
            hits <= '0;
            if (in_window)
                misses <= '0;
            else if (misses + 3'd1 >= 3'(MISS_LIMIT))
                lock_fb <= 1'b0;
            else
                misses <= misses + 3'd1;
        end
    end

    // reference watchdog on clk_fb
    logic       ref_toggle, ref_seen;
    logic [3:0] ref_quiet;

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    sync_toggle ref_edges (.clk(clk_fb), .rst(rst), .toggle(ref_toggle), .event_seen(ref_seen));

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            ref_quiet   <= '0;
            ref_stopped <= 1'b0;
        end else if (ref_seen) begin
            ref_quiet   <= '0;
            ref_stopped <= 1'b0;
        end else if (ref_quiet < 4'(QUIET)) begin
            ref_quiet <= ref_quiet + 4'd1;
        end else begin
            ref_stopped <= 1'b1;
        end
    end

    // DCO watchdog on ref_clk
    logic       fb_toggle, fb_half, fb_seen;
    logic [3:0] fb_quiet;

    // Toggle on every second clk_fb edge. With one toggle an edge, divider edges that
    // straddle the reference edges in turn, as a slipping loop's do, put two toggles in one
    // reference cycle and none in the next, and the watchdog read a running DCO as stopped.
    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            fb_half   <= 1'b0;
            fb_toggle <= 1'b0;
        end else begin
            fb_half <= ~fb_half;
            if (fb_half)
                fb_toggle <= ~fb_toggle;
        end
    end

    sync_toggle fb_edges (.clk(ref_clk), .rst(rst), .toggle(fb_toggle), .event_seen(fb_seen));

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            fb_quiet    <= 4'(QUIET);
            dco_stopped <= 1'b0;
            dco_running <= 1'b0;
        end else if (fb_seen) begin
            fb_quiet    <= '0;
            dco_stopped <= 1'b0;
            dco_running <= 1'b1;
        end else if (fb_quiet < 4'(QUIET)) begin
            fb_quiet <= fb_quiet + 4'd1;
        end else begin
            dco_stopped <= dco_stopped | dco_running;
            dco_running <= 1'b0;
        end
    end

    // clear request crosses as an event
    logic clear_toggle, clear_fb;

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst)
            clear_toggle <= 1'b0;
        else if (clear)
            clear_toggle <= ~clear_toggle;
    end

    sync_toggle clear_edges (.clk(clk_fb), .rst(rst), .toggle(clear_toggle), .event_seen(clear_fb));

    // Loss of lock is kept in one sticky flop per clock, so the pin is set by
    // whichever clock still runs.
    logic was_locked_fb, lol_fb, lock_ref, was_locked_ref, lol_ref, armed_fb;

    sync_level arm_to_fb (.clk(clk_fb), .rst(rst), .level(armed), .synced(armed_fb));

    always_ff @(posedge clk_fb or posedge rst) begin
        if (rst) begin
            was_locked_fb <= 1'b0;
            lol_fb        <= 1'b0;
        end else if (clear_fb) begin
            was_locked_fb <= lock_fb && armed_fb;
            lol_fb        <= 1'b0;
        end else begin
            if (lock_fb && armed_fb)
                was_locked_fb <= 1'b1;
            if (was_locked_fb && (!lock_fb || ref_stopped))
                lol_fb <= 1'b1;
        end
    end

    sync_level lock_to_ref (.clk(ref_clk), .rst(rst), .level(lock_fb), .synced(lock_ref));

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            was_locked_ref <= 1'b0;
            lol_ref        <= 1'b0;
        end else if (clear) begin
            was_locked_ref <= lock_ref && armed && !dco_stopped;
            lol_ref        <= 1'b0;
        end else begin
            if (lock_ref && armed && !dco_stopped)
                was_locked_ref <= 1'b1;
            if (was_locked_ref && dco_stopped)
                lol_ref <= 1'b1;
        end
    end

    // The pins combine flops of both clocks. Lock shows only once start-up has
    // finished, and falls with either sticky flag.
    assign lol  = lol_fb | lol_ref;
    assign lock = lock_ref & armed & ~lol & ~dco_stopped;

endmodule
