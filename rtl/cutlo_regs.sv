// ------------------------------------------------------------------------
// cutlo_regs.sv   Register block on the logic clock
// ------------------------------------------------------------------------

module cutlo_regs (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [3:0] addr,
    // Bits 7 to 3 of a write are not in the register map and are dropped
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       we,
    input  logic       lock,
    input  logic       busy,
    input  logic       out_of_range,
    input  logic       amp_error,
    input  logic [5:0] bank,
    input  logic [5:0] tail,
    input  logic [9:0] count,
    output logic [7:0] rdata,
    output logic       en,
    output logic       cal_start,
    output logic       auto_relock,
    output logic [1:0] icp
);

    // --------------------------------------------------------------------
    // Map
    // --------------------------------------------------------------------
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_STATUS = 4'h1;
    localparam logic [3:0] ADDR_BANK   = 4'h2;
    localparam logic [3:0] ADDR_TAIL   = 4'h3;
    localparam logic [3:0] ADDR_ICP    = 4'h4;
    localparam logic [3:0] ADDR_COUNT  = 4'h5;
    localparam logic [3:0] ADDR_ID     = 4'h6;

    localparam logic [7:0] ID          = 8'h4C;
    localparam logic [1:0] ICP_RESET   = 2'd1;

    logic signed [10:0] offset;
    logic        [7:0]  count_byte;

    // Count less 256, saturated to a signed byte
    assign offset     = $signed({1'b0, count}) - 11'sd256;
    assign count_byte = (offset > 11'sd127)  ? 8'h7F :
                        (offset < -11'sd128) ? 8'h80 : offset[7:0];

    // --------------------------------------------------------------------
    // Writes
    // --------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en          <= 1'b0;
            cal_start   <= 1'b0;
            auto_relock <= 1'b0;
            icp         <= ICP_RESET;
        end else begin
            cal_start <= 1'b0;
            if (we && addr == ADDR_CTRL) begin
                en          <= wdata[0];
                cal_start   <= wdata[1];
                auto_relock <= wdata[2];
            end
            if (we && addr == ADDR_ICP) begin
                icp <= wdata[1:0];
            end
        end
    end

    // --------------------------------------------------------------------
    // Reads, one logic cycle after the address
    // --------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CTRL:   rdata <= {5'd0, auto_relock, 1'b0, en};
                ADDR_STATUS: rdata <= {4'd0, amp_error, out_of_range, busy, lock};
                ADDR_BANK:   rdata <= {2'd0, bank};
                ADDR_TAIL:   rdata <= {2'd0, tail};
                ADDR_ICP:    rdata <= {6'd0, icp};
                ADDR_COUNT:  rdata <= count_byte;
                ADDR_ID:     rdata <= ID;
                default:     rdata <= '0;
            endcase
        end
    end

endmodule
