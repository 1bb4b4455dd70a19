// ------------------------------------------------------------------------
// cutlo_sequencer.sv   Start-up, search, lock and restart sequence
// ------------------------------------------------------------------------

module cutlo_sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic en,
    input  logic auto_relock,
    input  logic cal_start,
    input  logic search_done,
    input  logic search_off_target,
    input  logic amp_done,
    input  logic window_done,
    input  logic window_exact,
    output logic search_preset,
    output logic search_start,
    output logic amp_start,
    output logic amp_first,
    output logic en_bias,
    output logic en_osc,
    output logic en_div,
    output logic en_tspc,
    output logic hold,
    output logic en_pfd,
    output logic lock,
    output logic out_of_range,
    output logic busy
);

    // --------------------------------------------------------------------
    // Waits in logic cycles (20.4 ns at a 98.2 MHz reference)
    // --------------------------------------------------------------------
    localparam int BIAS_CYCLES        = 12;   // 0.24 us, bias start-up
    localparam int OSC_START_CYCLES   = 16;   // 0.33 us, tank start-up
    localparam int DIV_START_CYCLES   = 4;    // 0.08 us, divider chain

    // vtune needs about 2.3 us in hold to reach vmid from a discharged
    // filter, so the wait is longer than the bias and start-up budget.
    localparam int HOLD_SETTLE_CYCLES = 128;  // 2.61 us

    // From en_bias to the release: bias, hold and start-up (156 cycles), two
    // calibrations of 66 cycles each (cutlo_amplitude), the dividers (4),
    // the search (444, cutlo_search), the divider reset and a cycle at each
    // hand-over, 743 cycles or 15.1 us

    // --------------------------------------------------------------------
    // Lock windows and restarts
    // --------------------------------------------------------------------
    localparam int LOCK_WINDOWS    = 4;    // exact windows in a row to declare lock
    localparam int ACQUIRE_WINDOWS = 16;   // windows after release before a time-out
    localparam int STABLE_WINDOWS  = 16;   // locked windows that clear the failures
    localparam int RESTART_LIMIT   = 4;    // failed restarts that set out_of_range

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        HOLD_SETTLE,
        OSC_START,
        AMP_FIRST,
        DIV_START,
        SEARCH,
        AMP_SECOND,
        ALIGN,
        ACQUIRE,
        LOCKED,
        TRACK,
        STOPPED
    } state_t;

    state_t     state;
    logic [7:0] timer;
    logic [2:0] run;
    logic [4:0] windows;
    logic [4:0] stable;
    logic [2:0] failures;

    // --------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= OFF;
            timer         <= '0;
            run           <= '0;
            windows       <= '0;
            stable        <= '0;
            failures      <= '0;
            search_preset <= 1'b0;
            search_start  <= 1'b0;
            amp_start     <= 1'b0;
            amp_first     <= 1'b0;
            en_bias       <= 1'b0;
            en_osc        <= 1'b0;
            en_div        <= 1'b0;
            en_tspc       <= 1'b0;
            hold          <= 1'b1;
            en_pfd        <= 1'b0;
            lock          <= 1'b0;
            out_of_range  <= 1'b0;
        end else begin
            search_preset <= 1'b0;
            search_start  <= 1'b0;
            amp_start     <= 1'b0;
            amp_first     <= 1'b0;

            if (!en) begin
                state   <= OFF;
                en_bias <= 1'b0;
                en_osc  <= 1'b0;
                en_div  <= 1'b0;
                en_tspc <= 1'b0;
                hold    <= 1'b1;
                en_pfd  <= 1'b0;
                lock    <= 1'b0;
            end else if (cal_start && (state == ACQUIRE || state == LOCKED || state == TRACK)) begin
                failures <= '0;
                hold     <= 1'b1;
                en_pfd   <= 1'b0;
                lock     <= 1'b0;
                timer    <= 8'(HOLD_SETTLE_CYCLES - 1);
                state    <= HOLD_SETTLE;
            end else begin
                if (cal_start) begin
                    failures <= '0;
                end

                case (state)
                    OFF: begin
                        en_bias      <= 1'b1;
                        out_of_range <= 1'b0;
                        failures     <= '0;
                        timer        <= 8'(BIAS_CYCLES - 1);
                        state        <= BIAS;
                    end

                    BIAS: begin
                        if (timer == 0) begin
                            search_preset <= 1'b1;
                            timer         <= 8'(HOLD_SETTLE_CYCLES - 1);
                            state         <= HOLD_SETTLE;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    HOLD_SETTLE: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (!en_osc) begin
                            en_osc <= 1'b1;
                            timer  <= 8'(OSC_START_CYCLES - 1);
                            state  <= OSC_START;
                        end else begin
                            search_preset <= 1'b1;
                            amp_start     <= 1'b1;
                            amp_first     <= 1'b1;
                            state         <= AMP_FIRST;
                        end
                    end

                    OSC_START: begin
                        if (timer == 0) begin
                            amp_start <= 1'b1;
                            amp_first <= 1'b1;
                            state     <= AMP_FIRST;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // A restart finds the dividers running already
                    AMP_FIRST: begin
                        if (amp_done) begin
                            if (en_div) begin
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end else begin
                                en_div  <= 1'b1;
                                en_tspc <= 1'b1;
                                timer   <= 8'(DIV_START_CYCLES - 1);
                                state   <= DIV_START;
                            end
                        end
                    end

                    DIV_START: begin
                        if (timer == 0) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            if (search_off_target) begin
                                out_of_range <= 1'b1;
                                state        <= STOPPED;
                            end else begin
                                amp_start <= 1'b1;
                                state     <= AMP_SECOND;
                            end
                        end
                    end

                    AMP_SECOND: begin
                        if (amp_done) begin
                            en_tspc <= 1'b0;
                            state   <= ALIGN;
                        end
                    end

                    // The TSPC chain comes out of reset on the same logic
                    // edge, a rising reference edge, that releases the loop.
                    // Its first edge then falls on the next reference edge
                    // that the detector compares.
                    ALIGN: begin
                        en_tspc <= 1'b1;
                        hold    <= 1'b0;
                        en_pfd  <= 1'b1;
                        run     <= '0;
                        windows <= '0;
                        state   <= ACQUIRE;
                    end

                    ACQUIRE: begin
                        if (window_done) begin
                            windows <= windows + 1'b1;
                            run     <= window_exact ? run + 1'b1 : '0;
                            if (window_exact && run == 3'(LOCK_WINDOWS - 1)) begin
                                lock   <= 1'b1;
                                stable <= '0;
                                state  <= LOCKED;
                            end else if (windows == 5'(ACQUIRE_WINDOWS - 1)) begin
                                restart();
                            end
                        end
                    end

                    LOCKED: begin
                        if (window_done) begin
                            if (!window_exact) begin
                                lock <= 1'b0;
                                run  <= '0;
                                if (auto_relock) begin
                                    restart();
                                end else begin
                                    state <= TRACK;
                                end
                            end else if (stable == 5'(STABLE_WINDOWS - 1)) begin
                                failures <= '0;
                            end else begin
                                stable <= stable + 1'b1;
                            end
                        end
                    end

                    // Lock lost with auto_relock clear: the loop stays closed
                    // and lock is declared again after exact windows.
                    TRACK: begin
                        if (window_done) begin
                            run <= window_exact ? run + 1'b1 : '0;
                            if (window_exact && run == 3'(LOCK_WINDOWS - 1)) begin
                                lock   <= 1'b1;
                                stable <= '0;
                                state  <= LOCKED;
                            end
                        end
                    end

                    STOPPED: begin
                        hold   <= 1'b1;
                        en_pfd <= 1'b0;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // After a failed acquisition or a loss of lock, calibrate and search
    // again, or stop at the limit until the next enable. The count of
    // failures survives the restart's own calibrations and search, or a
    // target just beyond an end code would never reach the limit.
    task automatic restart();
        hold   <= 1'b1;
        en_pfd <= 1'b0;
        lock   <= 1'b0;
        if (failures == 3'(RESTART_LIMIT - 1)) begin
            failures     <= 3'(RESTART_LIMIT);
            out_of_range <= 1'b1;
            state        <= STOPPED;
        end else begin
            failures <= failures + 1'b1;
            timer    <= 8'(HOLD_SETTLE_CYCLES - 1);
            state    <= HOLD_SETTLE;
        end
    endtask

    assign busy = (state != OFF) && (state != LOCKED) && (state != TRACK) && (state != STOPPED);

endmodule
