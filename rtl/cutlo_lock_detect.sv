// ------------------------------------------------------------------------
// cutlo_lock_detect.sv   Lock windows of 128 reference cycles
// ------------------------------------------------------------------------

module cutlo_lock_detect (
    input  logic       clk,
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [8:0] rise_count,
    input  logic       rise_label,
    output logic       window_ref,
    output logic       window_done,
    output logic       window_exact
);

    localparam int WINDOW_CYCLES = 64;   // 128 reference cycles
    localparam int READ_CYCLES   = 6;    // count and label back across the domains

    // Rising divider edges in one window when the loop is locked
    localparam logic [8:0] LOCK_COUNT = 9'd128;

    logic       window;
    logic [5:0] phase;
    logic       primed;
    logic       label_sync;

    cutlo_sync u_label (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (rise_label),
        .q       (label_sync)
    );

    // --------------------------------------------------------------------
    // Windows
    // --------------------------------------------------------------------
    // The window is retimed to the falling reference edge. In lock the
    // rising divider edges sit on the rising reference edges, so no
    // counted edge comes near a window boundary.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            window_ref <= 1'b0;
        end else begin
            window_ref <= window;
        end
    end

    // The first read after enable holds a count from before it, so it is
    // dropped. A count whose label has not followed the window is stale.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window       <= 1'b0;
            phase        <= '0;
            primed       <= 1'b0;
            window_done  <= 1'b0;
            window_exact <= 1'b0;
        end else begin
            window_done  <= 1'b0;
            window_exact <= 1'b0;

            if (!enable) begin
                phase  <= '0;
                primed <= 1'b0;
            end else begin
                phase <= (phase == 6'(WINDOW_CYCLES - 1)) ? '0 : phase + 1'b1;
                if (phase == 0) begin
                    window <= ~window;
                end
                if (phase == 6'(READ_CYCLES)) begin
                    primed       <= 1'b1;
                    window_done  <= primed;
                    window_exact <= primed && (label_sync == window)
                                    && (rise_count == LOCK_COUNT);
                end
            end
        end
    end

endmodule
