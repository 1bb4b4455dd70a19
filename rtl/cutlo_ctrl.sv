// ------------------------------------------------------------------------
// cutlo_ctrl.sv   Cutlo control logic top
// ------------------------------------------------------------------------

module cutlo_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       amp_high,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       clk_logic,
    output logic       en_bias,
    output logic       en_osc,
    output logic       en_div,
    output logic       en_tspc,
    output logic       hold,
    output logic       en_pfd,
    output logic [5:0] bank,
    output logic [5:0] tail,
    output logic [1:0] icp,
    output logic       lock,
    output logic       out_of_range,
    output logic       amp_error
);

    logic       ref_reset_n;
    logic       reset_n;
    logic       en;
    logic       cal_start;
    logic       auto_relock;
    logic       busy;
    logic       search_preset;
    logic       search_start;
    logic       search_done;
    logic       search_off_target;
    logic       search_rise_window;
    logic       search_fall_window;
    logic [9:0] search_count;
    logic [8:0] search_rise_count;
    logic [8:0] search_fall_count;
    logic       search_rise_label;
    logic       search_fall_label;
    logic       lock_window;
    logic [8:0] lock_count;
    logic       lock_label;
    logic       window_done;
    logic       window_exact;
    logic       amp_start;
    logic       amp_first;
    logic       amp_done;
    logic [5:0] amp_code;

    // --------------------------------------------------------------------
    // Logic clock, half the reference rate
    // --------------------------------------------------------------------
    cutlo_reset_sync u_ref_reset (
        .clk     (ref_clk),
        .rst_n   (rst_n),
        .reset_n (ref_reset_n)
    );

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            clk_logic <= 1'b0;
        end else begin
            clk_logic <= ~clk_logic;
        end
    end

    cutlo_reset_sync u_logic_reset (
        .clk     (clk_logic),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    // --------------------------------------------------------------------
    // Register block
    // --------------------------------------------------------------------
    cutlo_regs u_regs (
        .clk          (clk_logic),
        .reset_n      (reset_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .lock         (lock),
        .busy         (busy),
        .out_of_range (out_of_range),
        .amp_error    (amp_error),
        .bank         (bank),
        .tail         (tail),
        .count        (search_count),
        .rdata        (rdata),
        .en           (en),
        .cal_start    (cal_start),
        .auto_relock  (auto_relock),
        .icp          (icp)
    );

    // --------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------
    cutlo_sequencer u_sequencer (
        .clk               (clk_logic),
        .reset_n           (reset_n),
        .en                (en),
        .auto_relock       (auto_relock),
        .cal_start         (cal_start),
        .search_done       (search_done),
        .search_off_target (search_off_target),
        .amp_done          (amp_done),
        .window_done       (window_done),
        .window_exact      (window_exact),
        .search_preset     (search_preset),
        .search_start      (search_start),
        .amp_start         (amp_start),
        .amp_first         (amp_first),
        .en_bias           (en_bias),
        .en_osc            (en_osc),
        .en_div            (en_div),
        .en_tspc           (en_tspc),
        .hold              (hold),
        .en_pfd            (en_pfd),
        .lock              (lock),
        .out_of_range      (out_of_range),
        .busy              (busy)
    );

    // --------------------------------------------------------------------
    // Bank search, both divider edges
    // --------------------------------------------------------------------
    cutlo_edge_counter #(.FALLING(1'b0)) u_search_rise (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .window  (search_rise_window),
        .count   (search_rise_count),
        .label   (search_rise_label)
    );

    cutlo_edge_counter #(.FALLING(1'b1)) u_search_fall (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .window  (search_fall_window),
        .count   (search_fall_count),
        .label   (search_fall_label)
    );

    cutlo_search u_search (
        .clk         (clk_logic),
        .reset_n     (reset_n),
        .clear       (!en),
        .preset      (search_preset),
        .start       (search_start),
        .rise_count  (search_rise_count),
        .fall_count  (search_fall_count),
        .rise_label  (search_rise_label),
        .fall_label  (search_fall_label),
        .rise_window (search_rise_window),
        .fall_window (search_fall_window),
        .bank        (bank),
        .count       (search_count),
        .done        (search_done),
        .off_target  (search_off_target)
    );

    // --------------------------------------------------------------------
    // Lock detection, rising divider edges
    // --------------------------------------------------------------------
    cutlo_edge_counter #(.FALLING(1'b0)) u_lock_rise (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .window  (lock_window),
        .count   (lock_count),
        .label   (lock_label)
    );

    cutlo_lock_detect u_lock_detect (
        .clk          (clk_logic),
        .ref_clk      (ref_clk),
        .reset_n      (reset_n),
        .enable       (en_pfd),
        .rise_count   (lock_count),
        .rise_label   (lock_label),
        .window_ref   (lock_window),
        .window_done  (window_done),
        .window_exact (window_exact)
    );

    // --------------------------------------------------------------------
    // Tail code, calibrated against the amplitude detector
    // --------------------------------------------------------------------
    cutlo_amplitude u_amplitude (
        .clk      (clk_logic),
        .reset_n  (reset_n),
        .clear    (!en),
        .amp_high (amp_high),
        .start    (amp_start),
        .first    (amp_first),
        .code     (amp_code),
        .done     (amp_done),
        .error    (amp_error)
    );

    assign tail = en_osc ? amp_code : 6'd0;

endmodule
