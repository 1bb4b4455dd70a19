// ------------------------------------------------------------------------
// cutlo_cosim.v   Control logic with the bring-up code as bus master
// ------------------------------------------------------------------------

// vlnggen reorders the ports of the top, so the top has exactly one input
// vector and one output vector, each listed from its most significant bit
// in the d_cosim instance. The reference stays the last input node.
module cutlo_cosim (
    input  wire [3:0]  in,
    output wire [23:0] out
);
    import "DPI-C" function void cutlo_bus_cycle(
        input  byte unsigned rdata,
        output byte unsigned address,
        output byte unsigned wdata,
        output byte unsigned write,
        output byte unsigned done);

    wire       amp_high = in[3];
    wire       rst_n   = in[2];
    wire       div_clk = in[1];
    wire       ref_clk = in[0];

    wire       clk_logic;
    wire [7:0] rdata;
    wire       en_bias, en_osc, en_div, en_tspc, hold, en_pfd, lock, out_of_range;
    wire [5:0] bank;
    wire [5:0] tail;
    wire [1:0] icp;

    reg  [3:0] addr;
    reg  [7:0] wdata;
    reg        we;
    reg        enable_write;
    reg        done;
    reg  [3:0] start;

    cutlo_ctrl logic_top (
        .ref_clk      (ref_clk),
        .div_clk      (div_clk),
        .rst_n        (rst_n),
        .amp_high     (amp_high),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .clk_logic    (clk_logic),
        .en_bias      (en_bias),
        .en_osc       (en_osc),
        .en_div       (en_div),
        .en_tspc      (en_tspc),
        .hold         (hold),
        .en_pfd       (en_pfd),
        .bank         (bank),
        .tail         (tail),
        .icp          (icp),
        .lock         (lock),
        .out_of_range (out_of_range),
        .amp_error    ()
    );

    // Bus master
    // The request is driven on the falling edge, so it is stable at the
    // logic's rising edge, and the read data of the previous request is
    // taken on the same falling edge. The code starts 16 cycles after the
    // reset, once the logic's own reset synchronizers have released.
    always @(negedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            addr         <= 4'd0;
            wdata        <= 8'd0;
            we           <= 1'b0;
            enable_write <= 1'b0;
            done         <= 1'b0;
            start        <= 4'd0;
        end else if (start != 4'd15) begin
            start        <= start + 4'd1;
        end else begin
            byte unsigned next_address, next_data, next_write, next_done;
            cutlo_bus_cycle(rdata, next_address, next_data, next_write, next_done);
            addr         <= next_address[3:0];
            wdata        <= next_data;
            we           <= next_write[0];
            enable_write <= next_write[0] && next_address[3:0] == 4'd0 && next_data[0];
            done         <= next_done[0];
        end
    end

    assign out = {en_bias, en_osc, en_div, en_tspc, hold, en_pfd, bank, tail, icp,
                  lock, out_of_range, enable_write, done};
endmodule
