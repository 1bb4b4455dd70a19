// ------------------------------------------------------------------------
// cutlo_search.sv   Binary search of the oscillator bank code
// ------------------------------------------------------------------------

module cutlo_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       preset,
    input  logic       start,
    input  logic [8:0] rise_count,
    input  logic [8:0] fall_count,
    input  logic       rise_label,
    input  logic       fall_label,
    output logic       rise_window,
    output logic       fall_window,
    output logic [5:0] bank,
    output logic [9:0] count,
    output logic       done,
    output logic       off_target
);

    // --------------------------------------------------------------------
    // Timing in logic cycles (two reference cycles each)
    // --------------------------------------------------------------------
    localparam int SETTLE_CYCLES = 4;    // 8 reference cycles after a code change
    localparam int COUNT_CYCLES  = 64;   // 128 reference cycles
    localparam int READ_CYCLES   = 6;    // counts and labels back across the domains

    // Both edges over 128 reference cycles give 256 at the target. At code
    // 0 or 63 a count 6 off the target lies beyond the control window's
    // reach at every corner, after one count of quantization. Nearer misses
    // are left to the acquisition time-out.
    localparam logic [9:0] TARGET_COUNT = 10'd256;
    localparam logic [9:0] LOW_LIMIT    = 10'd250;
    localparam logic [9:0] HIGH_LIMIT   = 10'd262;

    // Bank code of the oscillator's start and of the first amplitude
    // calibration
    localparam logic [5:0] PRESET_CODE  = 6'd16;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        READ
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [2:0] bit_index;
    logic       verify;
    logic       aligned;
    logic       started;
    logic       rise_label_sync;
    logic       fall_label_sync;
    logic       fresh;
    logic [9:0] total;
    logic [5:0] kept;
    logic [5:0] trial;

    // --------------------------------------------------------------------
    // Labels from the divider domain
    // --------------------------------------------------------------------
    cutlo_sync u_rise_label (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (rise_label),
        .q       (rise_label_sync)
    );

    cutlo_sync u_fall_label (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (fall_label),
        .q       (fall_label_sync)
    );

    // A count is used only if both counters held their window's label
    // just before it opened and took both of its toggles. A stopped divider
    // leaves the labels behind and reads as 0.
    assign fresh = (rise_label_sync == rise_window) && (fall_label_sync == fall_window);
    assign total = (started && fresh) ? 10'(rise_count) + 10'(fall_count) : 10'd0;

    // Trial bit kept when the oscillator is at or above the target
    always_comb begin
        kept = bank;
        if (total < TARGET_COUNT) begin
            kept[bit_index] = 1'b0;
        end
        trial = kept;
        if (bit_index != 0) begin
            trial[bit_index - 1'b1] = 1'b1;
        end
    end

    // --------------------------------------------------------------------
    // Steps
    // --------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            verify      <= 1'b0;
            aligned     <= 1'b0;
            started     <= 1'b0;
            rise_window <= 1'b0;
            fall_window <= 1'b0;
            bank        <= '0;
            count       <= '0;
            done        <= 1'b0;
            off_target  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (clear) begin
                state <= IDLE;
                bank  <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        if (preset) begin
                            bank <= PRESET_CODE;
                        end
                        if (start) begin
                            bank       <= 6'b100000;
                            bit_index  <= 3'd5;
                            verify     <= 1'b0;
                            off_target <= 1'b0;
                            label_windows();
                            timer      <= 7'(SETTLE_CYCLES - 1);
                            state      <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        if (timer == 0) begin
                            aligned     <= fresh;
                            started     <= 1'b0;
                            rise_window <= ~rise_window;
                            fall_window <= ~fall_window;
                            timer       <= 7'(COUNT_CYCLES - 1);
                            state       <= COUNT;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    COUNT: begin
                        if (timer == 7'(COUNT_CYCLES - READ_CYCLES)) begin
                            started <= aligned && fresh;
                        end
                        if (timer == 0) begin
                            rise_window <= ~rise_window;
                            fall_window <= ~fall_window;
                            timer       <= 7'(READ_CYCLES - 1);
                            state       <= READ;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    READ: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            count <= total;
                            if (verify) begin
                                off_target <= total <= LOW_LIMIT;
                                done       <= 1'b1;
                                state      <= IDLE;
                            end else if (bit_index != 0) begin
                                bank      <= trial;
                                bit_index <= bit_index - 1'b1;
                                label_windows();
                                timer     <= 7'(SETTLE_CYCLES - 1);
                                state     <= SETTLE;
                            end else begin
                                bank <= kept;
                                if (kept == 6'd0) begin
                                    // Code 0 was never counted, so count it once
                                    verify <= 1'b1;
                                    label_windows();
                                    timer  <= 7'(SETTLE_CYCLES - 1);
                                    state  <= SETTLE;
                                end else begin
                                    off_target <= (kept == 6'd63) && (total >= HIGH_LIMIT);
                                    done       <= 1'b1;
                                    state      <= IDLE;
                                end
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Each window takes the label that its counter last showed, a settling
    // time before it opens. A counter that missed the last toggle while the
    // divider was stopped then sees no change until the opening toggle, so
    // no edge from before the window can enter its count.
    task automatic label_windows();
        rise_window <= rise_label_sync;
        fall_window <= fall_label_sync;
    endtask

endmodule
