// ------------------------------------------------------------------------
// cutlo_reset_tb.sv   Reset test: no unknown output after reset
// ------------------------------------------------------------------------
`timescale 1ps / 1fs

module cutlo_reset_tb;

    localparam real REF_PS = 1.0e12 / 98.2e6;
    localparam real DIV_PS = 1.0e12 / 98.0e6;
    localparam real AMP_PS = 1.0e12 / 7.3e6;
    localparam int  WIDTH  = 32;

    logic       ref_clk;
    logic       div_clk;
    logic       amp_high;
    logic       rst_n;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    logic       clk_logic;
    logic       en_bias;
    logic       en_osc;
    logic       en_div;
    logic       en_tspc;
    logic       hold;
    logic       en_pfd;
    logic [5:0] bank;
    logic [5:0] tail;
    logic [1:0] icp;
    logic       lock;
    logic       out_of_range;
    logic       amp_error;

    cutlo_ctrl dut (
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
        .amp_error    (amp_error)
    );

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    int               checks;
    bit               checking;
    bit               div_running;

    assign outputs = {rdata, clk_logic, en_bias, en_osc, en_div, en_tspc, hold, en_pfd, bank, tail, icp,
                      lock, out_of_range, amp_error};

    // --------------------------------------------------------------------
    // Clocks
    // --------------------------------------------------------------------
    initial begin
        ref_clk = 1'bx;
        #(300000);
        forever begin
            ref_clk = 1'b1;
            #(REF_PS / 2.0);
            ref_clk = 1'b0;
            #(REF_PS / 2.0);
        end
    end

    // The divider runs only once the oscillator and both dividers are enabled
    initial begin
        div_clk     = 1'bx;
        div_running = 1'b0;
        wait (rst_n === 1'b1);
        div_clk = 1'b0;
        wait (en_osc === 1'b1 && en_div === 1'b1 && en_tspc === 1'b1);
        div_running = 1'b1;
        forever begin
            #(DIV_PS / 2.0);
            div_clk = ~div_clk;
        end
    end

    // The comparator is unknown until the oscillator runs, then toggles at
    // a rate of its own, so the calibration reads both values
    initial begin
        amp_high = 1'bx;
        wait (en_osc === 1'b1);
        forever begin
            amp_high = 1'b0;
            #(AMP_PS / 2.0);
            amp_high = 1'b1;
            #(AMP_PS / 2.0);
        end
    end

    // --------------------------------------------------------------------
    // Checks, at both reference edges
    // --------------------------------------------------------------------
    always @(ref_clk) begin
        #(500);
        if (checking) begin
            checks++;
            for (int index = 0; index < WIDTH; index++) begin
                if ($isunknown(outputs[index])) begin
                    unknown[index] = 1'b1;
                end
            end
        end
    end

    initial begin
        rst_n    = 1'bx;
        addr     = 4'bx;
        wdata    = 8'bx;
        we       = 1'bx;
        unknown  = '0;
        checks   = 0;
        checking = 1'b0;

        // Every input unknown, then reset with the bus still unknown
        #(200000);
        rst_n = 1'b0;
        #(400000);
        addr  = 4'h0;
        wdata = 8'h00;
        we    = 1'b0;
        rst_n = 1'b1;
        @(posedge clk_logic);
        checking = 1'b1;

        // Enable and run through start-up and the first search steps
        repeat (8) @(posedge clk_logic);
        #(1000);
        addr  = 4'h0;
        wdata = 8'h05;
        we    = 1'b1;
        @(posedge clk_logic);
        #(1000);
        we    = 1'b0;
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            repeat (40) @(posedge clk_logic);
        end
        #(5.0e6);

        $display("reset unknown outputs %0d of %0d checks", $countones(unknown), checks);
        for (int index = 0; index < WIDTH; index++) begin
            if (unknown[index]) begin
                $display("unknown output bit %0d", index);
            end
        end
        if (!div_running) begin
            $display("the divider never started");
        end
        $finish;
    end

endmodule
