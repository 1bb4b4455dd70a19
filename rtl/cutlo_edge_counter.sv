// ------------------------------------------------------------------------
// cutlo_edge_counter.sv   Divider edge counter between window toggles
// ------------------------------------------------------------------------

module cutlo_edge_counter #(
    parameter bit FALLING = 1'b0,
    parameter int WIDTH   = 9
) (
    input  logic             div_clk,
    input  logic             rst_n,
    input  logic             window,
    output logic [WIDTH-1:0] count,
    output logic             label
);

    logic             count_clk;
    logic             reset_n;
    logic             window_sync;
    logic [WIDTH-1:0] running;

    assign count_clk = FALLING ? ~div_clk : div_clk;

    cutlo_reset_sync u_reset (
        .clk     (count_clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    cutlo_sync u_window (
        .clk     (count_clk),
        .reset_n (reset_n),
        .d       (window),
        .q       (window_sync)
    );

    // Each toggle of the window closes one count. The edge that sees the
    // toggle opens the next one, so no edge is lost or counted twice.
    // label tells the logic which toggle the held count belongs to.
    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) begin
            running <= '0;
            count   <= '0;
            label   <= 1'b0;
        end else if (window_sync != label) begin
            label   <= window_sync;
            count   <= running;
            running <= WIDTH'(1);
        end else if (running != '1) begin
            running <= running + 1'b1;
        end
    end

endmodule
