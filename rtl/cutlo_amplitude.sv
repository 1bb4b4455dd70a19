// ------------------------------------------------------------------------
// cutlo_amplitude.sv   Tail code calibration against the amplitude detector
// ------------------------------------------------------------------------

module cutlo_amplitude (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       amp_high,
    input  logic       start,
    input  logic       first,
    output logic [5:0] code,
    output logic       done,
    output logic       error
);

    // --------------------------------------------------------------------
    // Timing in logic cycles (two reference cycles each)
    // --------------------------------------------------------------------
    // The detector gets 16 reference cycles after a code change. Its
    // comparator decides on rising reference edges, which are also logic
    // edges, so the decision at the end of that wait can miss the first
    // synchronizer stage by one cycle and needs up to three more to reach
    // the step's reading.
    localparam int SETTLE_CYCLES = 8;
    localparam int SYNC_CYCLES   = 3;
    localparam int STEP_CYCLES   = SETTLE_CYCLES + SYNC_CYCLES;

    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    typedef enum logic [0:0] {
        IDLE,
        STEP
    } state_t;

    state_t     state;
    logic [3:0] timer;
    logic [2:0] bit_index;
    logic       verify;
    logic       high_sync;
    logic [5:0] kept;
    logic [5:0] trial;

    // --------------------------------------------------------------------
    // Comparator from the reference domain
    // --------------------------------------------------------------------
    cutlo_sync u_high (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (amp_high),
        .q       (high_sync)
    );

    // A high reading means too much swing, so the trial bit is cleared
    always_comb begin
        kept = code;
        if (high_sync) begin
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
            state     <= IDLE;
            timer     <= '0;
            bit_index <= '0;
            verify    <= 1'b0;
            code      <= FIRST_TRIAL;
            done      <= 1'b0;
            error     <= 1'b0;
        end else begin
            done <= 1'b0;

            if (clear) begin
                state <= IDLE;
                code  <= FIRST_TRIAL;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            if (first) begin
                                error <= 1'b0;
                            end
                            code      <= FIRST_TRIAL;
                            bit_index <= 3'd5;
                            verify    <= 1'b0;
                            timer     <= 4'(STEP_CYCLES - 1);
                            state     <= STEP;
                        end
                    end

                    STEP: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (verify) begin
                            if (high_sync) begin
                                error <= 1'b1;
                            end
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (bit_index != 0) begin
                            code      <= trial;
                            bit_index <= bit_index - 1'b1;
                            timer     <= 4'(STEP_CYCLES - 1);
                        end else begin
                            code <= kept;
                            if (kept == 6'd0) begin
                                // Code 0 was never tried, so it gets one step
                                verify <= 1'b1;
                                timer  <= 4'(STEP_CYCLES - 1);
                            end else begin
                                if (kept == 6'd63) begin
                                    error <= 1'b1;
                                end
                                done  <= 1'b1;
                                state <= IDLE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
