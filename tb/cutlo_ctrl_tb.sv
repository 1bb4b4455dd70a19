// ------------------------------------------------------------------------
// cutlo_ctrl_tb.sv   Self-checking testbench of the control logic
// ------------------------------------------------------------------------
`timescale 1ps / 1fs

module cutlo_ctrl_tb;

    localparam real        FREF       = 98.2e6;
    localparam real        TARGET_MHZ = 3142.4;
    localparam real        REF_PS     = 1.0e12 / FREF;
    localparam real        WINDOW_PS  = 128.0 * REF_PS;
    localparam real        STEP_PS    = 148.0 * REF_PS;
    localparam real        LOCK_US    = 30.0;

    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] STATUS = 4'h1;
    localparam logic [3:0] BANK   = 4'h2;
    localparam logic [3:0] TAIL   = 4'h3;
    localparam logic [3:0] ICP    = 4'h4;
    localparam logic [3:0] COUNT  = 4'h5;
    localparam logic [3:0] ID     = 4'h6;

    localparam logic [7:0] LOCKED      = 8'h01;
    localparam logic [7:0] AMP_ERROR   = 8'h08;

    localparam logic [7:0] EN          = 8'h01;
    localparam logic [7:0] CAL_START   = 8'h02;
    localparam logic [7:0] AUTO_RELOCK = 8'h04;

    // --------------------------------------------------------------------
    // Design and loop
    // --------------------------------------------------------------------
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

    cutlo_loop_model loop (
        .ref_clk  (ref_clk),
        .en_bias  (en_bias),
        .en_osc   (en_osc),
        .en_div   (en_div),
        .en_tspc  (en_tspc),
        .hold     (hold),
        .en_pfd   (en_pfd),
        .bank     (bank),
        .tail     (tail),
        .icp      (icp),
        .div_clk  (div_clk),
        .amp_high (amp_high)
    );

    // --------------------------------------------------------------------
    // Reference, with dropped pulses on request
    // --------------------------------------------------------------------
    int ref_drop;

    initial begin
        ref_clk  = 1'b0;
        ref_drop = 0;
        forever begin
            if (ref_drop > 0) begin
                ref_drop--;
                #(REF_PS);
            end else begin
                ref_clk = 1'b1;
                #(REF_PS / 2.0);
                ref_clk = 1'b0;
                #(REF_PS / 2.0);
            end
        end
    end

    // --------------------------------------------------------------------
    // Results
    // --------------------------------------------------------------------
    int    failures;
    int    cases;
    string table_path [0:2];
    real   table_scale [0:2];
    string corner_name [0:2];
    real   corner_vdd [0:2];
    int    tail_checks;
    int    tail_errors;

    function automatic void report(input string name, input bit pass, input string detail);
        cases++;
        if (!pass) begin
            failures++;
        end
        $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
    endfunction

    // --------------------------------------------------------------------
    // Amplitude curves
    // --------------------------------------------------------------------
    // Curves 0 to 4 are the model fit's: the swing at bank code 16 against
    // the tail code (amp_tail_swing_v) and its ratio against the bank code
    // (amp_bank_ratio), each linear between the fitted codes, with the
    // fitted threshold of the same run. Curves 0 to 2 go with the frequency
    // tables of the same corner. The last two are out of the calibration's
    // reach at either end.
    localparam int AMP_CURVES = 7;
    localparam int AMP_WEAK   = 5;
    localparam int AMP_STRONG = 6;

    string amp_name [0:AMP_CURVES-1];
    real   amp_limit [0:AMP_CURVES-1];
    real   amp_tail [0:AMP_CURVES*64-1];
    real   amp_bank [0:AMP_CURVES*64-1];
    bit    amp_known [0:AMP_CURVES*64-1];

    // Pairs of code and value in text, filled in between the given codes
    task automatic amp_table(input int curve, input bit bank, input string text);
        string word;
        int    code;
        int    last;
        bit    have_code;
        for (int index = curve * 64; index < curve * 64 + 64; index++) begin
            amp_known[index] = 1'b0;
        end
        have_code = 1'b0;
        word = "";
        for (int position = 0; position <= text.len(); position++) begin
            if (position == text.len() || text.substr(position, position) == " ") begin
                if (word.len() > 0) begin
                    if (!have_code) begin
                        code = word.atoi();
                    end else if (bank) begin
                        amp_bank[curve * 64 + code] = word.atoreal();
                        amp_known[curve * 64 + code] = 1'b1;
                    end else begin
                        amp_tail[curve * 64 + code] = word.atoreal();
                        amp_known[curve * 64 + code] = 1'b1;
                    end
                    have_code = !have_code;
                    word = "";
                end
            end else begin
                word = {word, text.substr(position, position)};
            end
        end
        if (!amp_known[curve * 64] || !amp_known[curve * 64 + 63] || have_code) begin
            $display("amplitude table of %s is not pairs from code 0 to 63", amp_name[curve]);
            $finish;
        end
        last = 0;
        for (int next = 1; next < 64; next++) begin
            if (amp_known[curve * 64 + next]) begin
                for (int between = last + 1; between < next; between++) begin
                    if (bank) begin
                        amp_bank[curve * 64 + between] = amp_bank[curve * 64 + last]
                            + (amp_bank[curve * 64 + next] - amp_bank[curve * 64 + last]) * (between - last) / (next - last);
                    end else begin
                        amp_tail[curve * 64 + between] = amp_tail[curve * 64 + last]
                            + (amp_tail[curve * 64 + next] - amp_tail[curve * 64 + last]) * (between - last) / (next - last);
                    end
                end
                last = next;
            end
        end
    endtask

    task automatic amp_fit(input int curve, input string name, input real threshold,
                           input string tails, input string banks);
        amp_name[curve]  = name;
        amp_limit[curve] = threshold;
        amp_table(curve, 1'b0, tails);
        amp_table(curve, 1'b1, banks);
    endtask

    // Synthetic curves against 0.7 V: 8 mV a code at every bank code, and
    // 0.9 V at every code
    task automatic amp_synthetic(input int curve, input string name, input real slope, input real floor);
        amp_name[curve]  = name;
        amp_limit[curve] = 0.7;
        for (int code = 0; code < 64; code++) begin
            amp_tail[curve * 64 + code] = floor + slope * code;
            amp_bank[curve * 64 + code] = 1.0;
        end
    endtask

    // Fitted curves: amp_* of model_parameters.json from the model bench,
    // signoff sim signoff/cutlo.toml model (schematic cells, extracted
    // divider) with --corner tt and ss on commit 2183009, and --corner ff,
    // --corner ss --at temp=-40 and --corner ff --at temp=85 on commit
    // de212f0, both crossings with vdd=1.14, vdd_osc=1.425 and vdd_cml=2.375
    task automatic amp_fits();
        amp_fit(0, "ss", 0.7169,
                "0 0.0008 16 0.2750 32 0.5881 37 0.6579 38 0.6756 39 0.6940 40 0.7108 41 0.7284 42 0.7457 48 0.9072 63 1.1984",
                "0 1.1061 4 1.0828 5 1.0789 6 1.0716 7 1.0677 8 1.0543 9 1.0507 10 1.0443 16 1.0000 32 0.9013 48 0.8112 63 0.7437");
        amp_fit(1, "tt", 0.7192,
                "0 0.0033 16 0.3866 27 0.6775 28 0.7040 29 0.7303 30 0.7563 32 0.8241 48 1.2560 63 1.5254",
                "0 1.0610 16 1.0000 18 0.9949 19 0.9934 20 0.9860 21 0.9843 22 0.9798 23 0.9776 24 0.9665 25 0.9651 26 0.9592 32 0.9219 48 0.8356 63 0.7697");
        amp_fit(2, "ff", 0.7190,
                "0 0.0072 16 0.5159 20 0.6622 21 0.6977 22 0.7336 23 0.7698 24 0.8049 25 0.8399 32 1.0966 48 1.5466 63 1.8440",
                "0 1.0271 16 1.0000 32 0.9398 35 0.9320 36 0.9237 37 0.9221 38 0.9172 39 0.9147 40 0.9028 41 0.9008 42 0.8953 43 0.8926 44 0.8854 48 0.8589 63 0.7903");
        amp_fit(3, "slow_cold", 0.7191,
                "0 0.0070 16 0.2922 32 0.6342 34 0.6666 35 0.6877 36 0.7085 37 0.7290 38 0.7498 48 1.0049 63 1.3291",
                "0 1.0554 7 1.0437 8 1.0333 9 1.0333 10 1.0301 11 1.0296 12 1.0229 13 1.0203 16 1.0000 32 0.9018 48 0.8050 63 0.7295");
        amp_fit(4, "fast_hot_low", 0.7099,
                "0 0.0014 16 0.4666 22 0.6542 23 0.6861 24 0.7176 25 0.7491 26 0.7809 27 0.8129 32 0.9954 48 1.4082 63 1.6503",
                "0 1.0782 16 1.0000 32 0.9271 33 0.9245 34 0.9204 35 0.9182 36 0.9112 37 0.9086 38 0.9047 39 0.9024 40 0.8931 48 0.8552 63 0.7970");
    endtask
    task automatic amp_curves();
        amp_fits();
        amp_synthetic(AMP_WEAK, "weak", 0.008, 0.0);
        amp_synthetic(AMP_STRONG, "strong", 0.0, 0.9);
    endtask

    task automatic use_amplitude(input int curve);
        for (int code = 0; code < 64; code++) begin
            loop.swing_tail[code] = amp_tail[curve * 64 + code];
            loop.swing_bank[code] = amp_bank[curve * 64 + code];
        end
        loop.amp_threshold = amp_limit[curve];
    endtask

    // The code that the calibration's binary search must end on at a bank
    // code, from the curve in use, and whether that is an amplitude error
    function automatic int expected_code(input int bank_code);
        int code;
        code = 0;
        for (int index = 5; index >= 0; index--) begin
            code = code | (1 << index);
            if (loop.reads_high(code, bank_code)) begin
                code = code & ~(1 << index);
            end
        end
        return code;
    endfunction

    function automatic bit expected_error(input int bank_code);
        int code;
        code = expected_code(bank_code);
        return (code == 63) || (code == 0 && loop.reads_high(0, bank_code));
    endfunction

    // --------------------------------------------------------------------
    // Tail bus
    // --------------------------------------------------------------------
    // Each calibration begins with trial code 32 and moves to 16 or 48 one
    // step later, which no other change of the bus does. Each calibration's
    // end is taken from the logic's done pulse, with the bus and the bank.
    int         calibrations;
    int         cal_ends;
    int         cal_code [0:15];
    int         cal_bank [0:15];
    real        cal_time [0:15];
    logic [5:0] tail_before;

    always @(posedge clk_logic) begin
        #(1000);
        if (rst_n === 1'b1) begin
            tail_checks++;
            if ($isunknown(tail) || (en_osc !== 1'b1 && tail !== 6'd0)
                || (en_pfd === 1'b1 && tail !== tail_before)) begin
                tail_errors++;
            end
            if (tail_before == 6'd32 && (tail == 6'd16 || tail == 6'd48)) begin
                calibrations++;
            end
            if (dut.u_amplitude.done === 1'b1) begin
                if (cal_ends < 16) begin
                    cal_code[cal_ends] = tail;
                    cal_bank[cal_ends] = bank;
                    cal_time[cal_ends] = $realtime;
                end
                cal_ends++;
            end
            tail_before = tail;
        end
    end

    // Calibrations in pairs, the first of each at bank code 16 and the
    // second at the code the search left, each on the code its curve gives
    function automatic int calibration_misses(input int pairs);
        int misses;
        misses = 0;
        if (calibrations != 2 * pairs || cal_ends != 2 * pairs) begin
            return 99;
        end
        for (int index = 0; index < 2 * pairs && index < 16; index++) begin
            if ((index % 2 == 0 && cal_bank[index] != 16)
                || cal_code[index] != expected_code(cal_bank[index])) begin
                misses++;
            end
        end
        return misses;
    endfunction

    // Searches started, seen as the first trial code after hold
    int  searches;
    real release_time;
    real lock_time;

    always @(posedge en_pfd) begin
        release_time = $realtime;
    end

    always @(posedge lock) begin
        lock_time = $realtime;
    end

    always @(posedge clk_logic) begin
        if (rst_n === 1'b1 && dut.u_search.start) begin
            searches++;
        end
    end

    // First edge of each enable after power-on
    real t_bias;
    real t_osc;
    real t_div;
    real t_tspc;
    real t_trial;
    real t_release;
    real t_hold;

    always @(posedge en_bias) if (t_bias == 0.0) t_bias = $realtime;
    always @(posedge en_osc) if (t_osc == 0.0) t_osc = $realtime;
    always @(posedge en_div) if (t_div == 0.0) t_div = $realtime;
    always @(posedge en_tspc) if (t_tspc == 0.0) t_tspc = $realtime;
    always @(posedge en_pfd) if (t_release == 0.0) t_release = $realtime;
    always @(negedge hold) if (t_hold == 0.0) t_hold = $realtime;
    always @(bank) if (t_div > 0.0 && t_trial == 0.0) t_trial = $realtime;

    // Every release: en_tspc low for at least one logic clock, then rising
    // on the edge that releases hold and raises en_pfd
    int  releases;
    int  release_errors;
    real tspc_fall;
    real tspc_rise;
    real hold_fall;
    real first_div_edge;

    always @(negedge en_tspc) tspc_fall = $realtime;
    always @(posedge en_tspc) tspc_rise = $realtime;
    always @(negedge hold) hold_fall = $realtime;

    always @(posedge en_pfd) begin
        real edge_time;
        edge_time = $realtime;
        #(1);
        releases++;
        if (tspc_rise != edge_time || hold_fall != edge_time || edge_time - tspc_fall < 2.0 * REF_PS - 1.0) begin
            release_errors++;
            $display("release at %.3f us: en_tspc fell %.3f ns before, rose %.3f ns off, hold fell %.3f ns off",
                     edge_time / 1.0e6, (edge_time - tspc_fall) / 1.0e3, (tspc_rise - edge_time) / 1.0e3,
                     (hold_fall - edge_time) / 1.0e3);
        end
    end

    always @(posedge div_clk) begin
        if (release_time > 0.0 && first_div_edge == 0.0 && $realtime > release_time) begin
            first_div_edge = $realtime;
        end
    end

    // Each search count against the count of the code under trial, taken
    // half a logic cycle before the search stores it
    bit  count_watch;
    real count_excess;

    always @(negedge clk_logic) begin
        real expected;
        if (count_watch && dut.u_search.state == 2'd3 && dut.u_search.timer == 0) begin
            expected = 8.0 * loop.frequency(bank, loop.vtune) / FREF;
            if (dut.u_search.total - expected > count_excess) begin
                count_excess = dut.u_search.total - expected;
            end
        end
    end

    // --------------------------------------------------------------------
    // Bus
    // --------------------------------------------------------------------
    task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
        @(posedge clk_logic);
        #(1000);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(posedge clk_logic);
        #(1000);
        we    = 1'b0;
        wdata = 8'h00;
    endtask

    task automatic bus_read(input logic [3:0] address, output logic [7:0] data);
        @(posedge clk_logic);
        #(1000);
        addr = address;
        we   = 1'b0;
        @(posedge clk_logic);
        #(1000);
        data = rdata;
    endtask

    // --------------------------------------------------------------------
    // Set-up
    // --------------------------------------------------------------------
    // Power-on: discharged filter, nominal model settings, reset pulse
    task automatic power_on();
        rst_n = 1'b0;
        addr  = 4'h0;
        wdata = 8'h00;
        we    = 1'b0;
        ref_drop = 0;
        loop.forced        = 1'b0;
        loop.forced_offset = 0.0;
        loop.jitter_ps     = 0.0;
        loop.dead          = 1'b0;
        loop.stopped       = 1'b0;
        loop.slip_request  = 1'b0;
        loop.start_phase   = 0.0;
        loop.slips         = 0;
        use_amplitude(1);
        #(200000);
        loop.discharge();
        rst_n = 1'b1;
        repeat (4) @(posedge clk_logic);
        searches       = 0;
        release_time   = 0.0;
        lock_time      = 0.0;
        first_div_edge = 0.0;
        count_watch    = 1'b0;
        count_excess   = -1.0e9;
        t_bias         = 0.0;
        t_osc          = 0.0;
        t_div          = 0.0;
        t_tspc         = 0.0;
        t_trial        = 0.0;
        t_release      = 0.0;
        t_hold         = 0.0;
        calibrations   = 0;
        cal_ends       = 0;
    endtask

    task automatic use_corner(input int corner);
        int codes;
        loop.vdd = corner_vdd[corner];
        use_amplitude(corner);
        codes = loop.load_table(table_path[corner], table_scale[corner]);
        if (codes != 64) begin
            $display("table %s holds %0d codes, not 64", table_path[corner], codes);
            loop.flat_table(1.0);
        end
    endtask

    // Waits until lock or out of range, or until the time runs out (us)
    task automatic wait_lock(input real limit_us);
        real stop;
        stop = $realtime + limit_us * 1.0e6;
        while (lock !== 1'b1 && out_of_range !== 1'b1 && $realtime < stop) begin
            #(10000);
        end
    endtask

    task automatic wait_us(input real time_us);
        #(time_us * 1.0e6);
    endtask

    // Waits for the end of a search: release or out of range
    task automatic wait_search(input real limit_us);
        real stop;
        stop = $realtime + limit_us * 1.0e6;
        while (en_pfd !== 1'b1 && out_of_range !== 1'b1 && $realtime < stop) begin
            #(10000);
        end
    endtask

    // Waits for the first count window of a search
    task automatic wait_first_count(input real limit_us);
        real stop;
        stop = $realtime + limit_us * 1.0e6;
        while (dut.u_search.state != 2'd2 && $realtime < stop) begin
            #(1000);
        end
    endtask

    function automatic bit in_window(input int code);
        real voltage;
        voltage = loop.needed_vtune(code);
        return (voltage >= 0.3) && (voltage <= loop.vdd - 0.3);
    endfunction

    // --------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------
    // Power-up to lock, with the order of the enables
    task automatic case_power_up(input int corner);
        real start;
        bit  order;
        bit  held;
        bit  pass;
        int  lock_code;

        power_on();
        use_corner(corner);
        held = (hold === 1'b1) && (en_bias === 1'b0) && (en_osc === 1'b0) && (en_div === 1'b0) && (en_tspc === 1'b0)
               && (en_pfd === 1'b0);
        start = $realtime;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        order = (t_bias > 0.0) && (t_osc > t_bias + 2.3e6) && (t_div > t_osc) && (t_tspc == t_div)
                && (t_trial > t_div) && (t_release > t_trial) && (t_hold == t_release);
        lock_code = bank;
        wait_us(10.0 * WINDOW_PS / 1.0e6);
        pass = held && order && lock === 1'b1 && out_of_range === 1'b0
               && (lock_time - start) < LOCK_US * 1.0e6 && in_window(lock_code) && bank == lock_code;
        report($sformatf("power_up_%s", corner_name[corner]), pass,
               $sformatf("table=%s code=%0d vtune=%.3f lock_us=%.2f order=%0d held=%0d",
                         table_path[corner], lock_code, loop.vtune, (lock_time - start) / 1.0e6, order, held));
    endtask

    // Every code misses the target: out_of_range, and the sequencer stops
    task automatic case_out_of_range(input string name, input real mhz);
        logic [7:0] status;
        logic [5:0] stopped_bank;
        bit         stopped;
        bit         pass;

        power_on();
        loop.vdd = 1.2;
        loop.linear_table(9.5, 100.0, mhz, 31);
        bus_write(CTRL, EN | AUTO_RELOCK);
        wait_lock(60.0);
        stopped_bank = bank;
        wait_us(20.0);
        bus_read(STATUS, status);
        stopped = (bank == stopped_bank) && en_pfd === 1'b0 && hold === 1'b1 && lock === 1'b0 && searches == 1;
        pass = out_of_range === 1'b1 && status == 8'h04 && stopped;

        // Cleared by the next enable only
        bus_write(CTRL, EN | CAL_START | AUTO_RELOCK);
        wait_us(2.0);
        pass = pass && out_of_range === 1'b1 && searches == 1;
        bus_write(CTRL, 8'h00);
        bus_write(CTRL, EN | AUTO_RELOCK);
        wait_us(1.0);
        pass = pass && out_of_range === 1'b0 && en_bias === 1'b1;
        report(name, pass, $sformatf("code=%0d status=%02h stopped=%0d", stopped_bank, status, stopped));
    endtask

    // DR-1 grid at the ss values: every final code holds the target in the window
    task automatic case_search_grid();
        int  misses;
        int  points;
        int  worst_code;
        real worst_voltage;
        real voltage;
        real margin;
        real worst_margin;

        misses = 0;
        points = 0;
        worst_margin = 1.0;
        worst_code = 0;
        worst_voltage = 0.0;
        for (int shift = 0; shift <= 8; shift++) begin
            for (int phase = 0; phase < 16; phase++) begin
                power_on();
                loop.vdd = 1.14;
                loop.linear_table(8.4, 75.0, TARGET_MHZ + shift, 31);
                loop.start_phase = phase / 16.0;
                bus_write(CTRL, EN);
                wait_search(20.0);
                voltage = loop.needed_vtune(bank);
                margin  = (voltage - 0.30 < 0.84 - voltage) ? voltage - 0.30 : 0.84 - voltage;
                if (margin < worst_margin) begin
                    worst_margin  = margin;
                    worst_code    = bank;
                    worst_voltage = voltage;
                end
                if (en_pfd !== 1'b1 || !in_window(bank)) begin
                    misses++;
                    $display("grid miss: shift %0d MHz phase %0d/16 code %0d needs %.3f V", shift, phase, bank, voltage);
                end
                points++;
            end
        end
        report("dr1_search_grid", misses == 0 && points == 144,
               $sformatf("points=%0d misses=%0d least_margin_v=%.3f (code %0d at %.3f V)",
                         points, misses, worst_margin, worst_code, worst_voltage));
    endtask

    // The same rule on each corner's table, over 16 divider phases
    task automatic case_corner_phases();
        int  misses;
        int  points;
        int  worst_code;
        int  worst_corner;
        real voltage;
        real margin;
        real worst_margin;

        misses = 0;
        points = 0;
        worst_margin = 1.0;
        worst_code = 0;
        worst_corner = 0;
        for (int corner = 0; corner < 3; corner++) begin
            for (int phase = 0; phase < 16; phase++) begin
                power_on();
                use_corner(corner);
                loop.start_phase = phase / 16.0;
                bus_write(CTRL, EN);
                wait_search(20.0);
                voltage = loop.needed_vtune(bank);
                margin  = (voltage - 0.3 < loop.vdd - 0.3 - voltage) ? voltage - 0.3 : loop.vdd - 0.3 - voltage;
                if (margin < worst_margin) begin
                    worst_margin = margin;
                    worst_code   = bank;
                    worst_corner = corner;
                end
                if (en_pfd !== 1'b1 || !in_window(bank)) begin
                    misses++;
                    $display("corner miss: %s phase %0d/16 code %0d needs %.3f V",
                             corner_name[corner], phase, bank, voltage);
                end
                points++;
            end
        end
        report("dr1_corner_tables", misses == 0 && points == 48,
               $sformatf("points=%0d misses=%0d least_margin_v=%.3f (%s, code %0d)",
                         points, misses, worst_margin, corner_name[worst_corner], worst_code));
    endtask

    // Forced divider edges on the reference edges with 2 ps of jitter
    task automatic case_jitter_lock();
        real windows;
        bit  pass;
        power_on();
        use_corner(1);
        loop.forced    = 1'b1;
        loop.jitter_ps = 2.0;
        loop.seed      = 32'd7;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        windows = (lock_time - release_time) / WINDOW_PS;
        wait_us(20.0 * WINDOW_PS / 1.0e6);
        pass = lock === 1'b1 && release_time > 0.0 && windows <= 5.0;
        report("dr7_jitter_lock", pass, $sformatf("windows_to_lock=%.2f held_20_windows=%0d", windows, lock === 1'b1));
    endtask

    // An offset oscillator must not hold lock: lock falls at every slip
    task automatic case_offset(input string name, input real offset_hz, input real run_us);
        int  held_slips;
        int  index;
        real slip;
        real stop;
        bit  dropped;
        bit  pass;

        power_on();
        use_corner(1);
        loop.forced        = 1'b1;
        loop.forced_offset = offset_hz;
        bus_write(CTRL, EN);
        held_slips = 0;
        index = 0;
        stop = $realtime + run_us * 1.0e6;
        while ($realtime < stop) begin
            if (index < loop.slips) begin
                slip = loop.slip_time[index];
                dropped = 1'b0;
                while ($realtime < slip + 2.0 * WINDOW_PS) begin
                    #(10000);
                    if ($realtime > slip && lock !== 1'b1) begin
                        dropped = 1'b1;
                    end
                end
                if (!dropped) begin
                    held_slips++;
                end
                index++;
            end else begin
                #(10000);
            end
        end
        pass = index > 0 && held_slips == 0;
        report(name, pass, $sformatf("slips=%0d held_through=%0d", index, held_slips));
    endtask

    // A cycle slip after lock restarts the search
    task automatic case_slip_restart();
        bit pass;
        bit restarted;
        real stop;

        power_on();
        use_corner(1);
        loop.forced = 1'b1;
        bus_write(CTRL, EN | AUTO_RELOCK);
        wait_lock(LOCK_US + 20.0);
        pass = lock === 1'b1;
        wait_us(2.0 * WINDOW_PS / 1.0e6);
        loop.slip_request = 1'b1;
        restarted = 1'b0;
        stop = $realtime + 3.0 * WINDOW_PS;
        while ($realtime < stop && !restarted) begin
            #(10000);
            restarted = lock === 1'b0 && hold === 1'b1 && en_pfd === 1'b0;
        end
        wait_us(5.0);
        pass = pass && restarted && searches == 2;
        wait_lock(LOCK_US + 20.0);
        report("dr7_slip_restart", pass,
               $sformatf("restarted=%0d searches=%0d relocked=%0d", restarted, searches, lock === 1'b1));
    endtask

    // One slip in the closed loop with auto_relock relocks with no flag. The
    // new search may end one code away where the target sits near a tie.
    task automatic case_single_slip();
        bit pass;
        int code;

        power_on();
        use_corner(1);
        bus_write(CTRL, EN | AUTO_RELOCK);
        wait_lock(LOCK_US + 20.0);
        code = bank;
        pass = lock === 1'b1;
        wait_us(4.0 * WINDOW_PS / 1.0e6);
        loop.slip_request = 1'b1;
        wait_us(2.0 * WINDOW_PS / 1.0e6);
        pass = pass && lock === 1'b0;
        wait_lock(LOCK_US + 20.0);
        wait_us(20.0 * WINDOW_PS / 1.0e6);
        pass = pass && lock === 1'b1 && out_of_range === 1'b0 && searches == 2 && in_window(bank);
        report("r1_single_slip", pass,
               $sformatf("searches=%0d first_code=%0d code=%0d relocked=%0d flag=%0d",
                         searches, code, bank, lock === 1'b1, out_of_range));
    endtask

    // One slip, a given number of windows after lock, then wait for the
    // sequencer to drop lock. Returns 0 if lock never came.
    task automatic slip_after(input int windows, output bit locked);
        wait_lock(LOCK_US + 20.0);
        locked = lock === 1'b1;
        if (locked) begin
            wait_us(windows * WINDOW_PS / 1.0e6);
            loop.slip_request = 1'b1;
            wait_us(2.0 * WINDOW_PS / 1.0e6);
        end
    endtask

    // Failed restarts are counted from each calibration, flag at the fourth
    task automatic case_failure_count();
        bit pass;
        bit locked;
        bit early;

        power_on();
        use_corner(1);
        loop.forced = 1'b1;
        bus_write(CTRL, EN | AUTO_RELOCK);
        pass = 1'b1;
        for (int slip = 0; slip < 3; slip++) begin
            slip_after(1, locked);
            pass = pass && locked;
        end
        early = out_of_range === 1'b1;

        // A calibration clears the count, so three more slips set no flag
        wait_lock(LOCK_US + 20.0);
        bus_write(CTRL, EN | CAL_START | AUTO_RELOCK);
        wait_us(0.2);
        for (int slip = 0; slip < 3; slip++) begin
            slip_after(1, locked);
            pass = pass && locked;
        end
        early = early || out_of_range === 1'b1;
        slip_after(1, locked);
        wait_us(1.0);
        pass = pass && locked && !early && out_of_range === 1'b1 && en_pfd === 1'b0 && searches == 8;
        report("r1_failure_count", pass, $sformatf("searches=%0d early_flag=%0d flag=%0d", searches, early, out_of_range));
    endtask

    // Slips more than 16 locked windows apart never reach the limit
    task automatic case_spaced_slips();
        bit pass;
        bit locked;

        power_on();
        use_corner(1);
        loop.forced = 1'b1;
        bus_write(CTRL, EN | AUTO_RELOCK);
        pass = 1'b1;
        for (int slip = 0; slip < 6; slip++) begin
            slip_after(18, locked);
            pass = pass && locked;
        end
        wait_lock(LOCK_US + 20.0);
        pass = pass && lock === 1'b1 && out_of_range === 1'b0 && searches == 7;
        report("r1_spaced_slips", pass, $sformatf("searches=%0d flag=%0d", searches, out_of_range));
    endtask

    // A target in a gap between codes: every restart fails, flag at the limit
    task automatic case_repeated_failures();
        bit  pass;
        bit  early;
        real stop;
        real start;

        power_on();
        loop.vdd = 1.2;
        loop.linear_table(9.5, 100.0, TARGET_MHZ, 31);
        for (int code = 32; code < 64; code++) begin
            loop.f_low[code]  = loop.f_low[code] - 80.0;
            loop.f_high[code] = loop.f_high[code] - 80.0;
        end
        for (int code = 0; code < 32; code++) begin
            loop.f_low[code]  = loop.f_low[code] + 40.0;
            loop.f_high[code] = loop.f_high[code] + 40.0;
        end
        start = $realtime;
        bus_write(CTRL, EN | AUTO_RELOCK);
        early = 1'b0;
        stop = $realtime + 200.0e6;
        while ($realtime < stop && out_of_range !== 1'b1) begin
            #(10000);
            if (lock === 1'b1) begin
                early = 1'b1;
            end
        end
        wait_us(1.0);
        pass = out_of_range === 1'b1 && searches == 4 && !early && en_pfd === 1'b0;
        report("r1_repeated_failures", pass,
               $sformatf("searches=%0d flag=%0d flag_us=%.1f", searches, out_of_range, ($realtime - start) / 1.0e6 - 1.0));
    endtask

    // Reference pulses dropped during the first trial: time-out, restart, lock
    task automatic case_dropped_reference();
        bit  pass;
        int  first_code;
        real stop;

        power_on();
        loop.vdd = 1.2;
        loop.linear_table(9.5, 100.0, TARGET_MHZ, 23);
        bus_write(CTRL, EN);
        wait_first_count(20.0);
        wait_us(0.3);
        ref_drop = 16;
        wait_search(30.0);
        first_code = bank;
        stop = $realtime + 60.0e6;
        while ($realtime < stop && !(lock === 1'b1 && searches == 2) && out_of_range !== 1'b1) begin
            #(10000);
        end
        wait_us(5.0);
        pass = first_code != 23 && searches == 2 && lock === 1'b1 && bank == 23 && out_of_range === 1'b0;
        report("r2_dropped_reference", pass,
               $sformatf("first_code=%0d searches=%0d final_code=%0d lock=%0d", first_code, searches, bank, lock));
    endtask

    // COUNT at lock, at 3.6 GHz and with a stopped oscillator
    task automatic case_count();
        logic [7:0] at_lock;
        logic [7:0] at_high;
        logic [7:0] at_dead;
        int         high_37;
        int         high_38;
        bit         pass;

        power_on();
        loop.vdd = 1.2;
        loop.linear_table(9.5, 100.0, TARGET_MHZ + 0.3, 29);
        loop.start_phase = 0.25;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        bus_read(COUNT, at_lock);
        pass = lock === 1'b1 && bank == 29 && at_lock == 8'h00;

        // 3600 MHz gives 293.28 edges, so the count is 293 or 294 with the phase
        high_37 = 0;
        high_38 = 0;
        for (int phase = 0; phase < 16; phase++) begin
            power_on();
            loop.flat_table(3600.0);
            loop.start_phase = phase / 16.0;
            bus_write(CTRL, EN);
            wait_lock(LOCK_US);
            bus_read(COUNT, at_high);
            if (at_high == 8'd37 && bank == 63 && out_of_range === 1'b1) begin
                high_37++;
            end else if (at_high == 8'd38 && bank == 63 && out_of_range === 1'b1) begin
                high_38++;
            end
        end
        pass = pass && high_37 + high_38 == 16;

        power_on();
        loop.linear_table(9.5, 100.0, TARGET_MHZ, 31);
        loop.dead = 1'b1;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US);
        bus_read(COUNT, at_dead);
        pass = pass && at_dead == 8'h80 && bank == 0 && out_of_range === 1'b1;
        report("dr10_count", pass, $sformatf("at_lock=%02h at_3600mhz: 37 in %0d and 38 in %0d of 16 phases, stopped_oscillator=%02h",
                                             at_lock, high_37, high_38, at_dead));
    endtask

    // Register write, read-back and ID
    task automatic case_registers();
        logic [7:0] value [0:15];
        logic [7:0] after [0:15];
        logic [7:0] data;
        bit         pass;

        power_on();
        for (int address = 0; address < 16; address++) begin
            bus_read(4'(address), data);
            value[address] = data;
        end
        pass = value[CTRL] == 8'h00 && value[STATUS] == 8'h00 && value[BANK] == 8'h00
               && value[TAIL] == 8'h00 && value[ICP] == 8'h01 && value[COUNT] == 8'h80
               && value[ID] == 8'h4C && icp == 2'd1;
        for (int address = 7; address < 16; address++) begin
            pass = pass && value[address] == 8'h00;
        end

        bus_write(ICP, 8'hFE);
        bus_read(ICP, data);
        after[ICP] = data;
        pass = pass && after[ICP] == 8'h02 && icp == 2'd2;
        bus_write(ICP, 8'h03);
        bus_read(ICP, data);
        after[ICP] = data;
        pass = pass && after[ICP] == 8'h03 && icp == 2'd3;

        bus_write(CTRL, AUTO_RELOCK | CAL_START);
        bus_read(CTRL, data);
        after[CTRL] = data;
        pass = pass && after[CTRL] == 8'h04 && en_bias === 1'b0;

        for (int address = 1; address < 16; address++) begin
            if (address != ICP && address != CTRL) begin
                bus_write(4'(address), 8'hFF);
            end
        end
        bus_read(ID, data);
        after[ID] = data;
        bus_read(BANK, data);
        after[BANK] = data;
        bus_read(STATUS, data);
        after[STATUS] = data;
        pass = pass && after[ID] == 8'h4C && after[BANK] == 8'h00 && after[STATUS] == 8'h00;

        use_corner(1);
        bus_write(CTRL, EN);
        wait_us(1.0);
        bus_read(STATUS, data);
        after[STATUS] = data;
        bus_read(CTRL, data);
        after[CTRL] = data;
        pass = pass && after[STATUS] == 8'h02 && after[CTRL] == 8'h01;
        wait_lock(LOCK_US + 20.0);
        bus_read(STATUS, data);
        after[STATUS] = data;
        bus_read(BANK, data);
        after[BANK] = data;
        bus_read(TAIL, data);
        after[TAIL] = data;
        pass = pass && after[STATUS] == 8'h01 && after[BANK] == {2'b00, bank}
               && after[TAIL] == {2'b00, tail} && tail == 6'(expected_code(bank));
        report("registers", pass, $sformatf("id=%02h icp_reset=%02h status_locked=%02h",
                                           value[ID], value[ICP], after[STATUS]));
    endtask

    // Reset in the middle of a search, then a clean start
    task automatic case_reset_in_search();
        bit pass;
        bit known;

        power_on();
        use_corner(1);
        bus_write(CTRL, EN);
        wait_first_count(20.0);
        wait_us(3.5);
        #(3333);
        rst_n = 1'b0;
        #(100);
        known = en_bias === 1'b0 && en_osc === 1'b0 && en_div === 1'b0 && en_tspc === 1'b0 && hold === 1'b1
                && en_pfd === 1'b0 && bank === 6'd0 && tail === 6'd0 && icp === 2'd1 && lock === 1'b0
                && out_of_range === 1'b0 && amp_error === 1'b0 && rdata === 8'h00 && clk_logic === 1'b0;
        #(500000);
        rst_n = 1'b1;
        wait_us(5.0);
        pass = known && en_bias === 1'b0 && hold === 1'b1 && bank == 6'd0;
        searches = 0;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        pass = pass && lock === 1'b1 && searches == 1;
        report("reset_in_search", pass, $sformatf("reset_values=%0d relocked=%0d", known, lock === 1'b1));
    endtask

    // A calibration from lock searches again and locks
    task automatic case_calibrate();
        bit pass;
        power_on();
        use_corner(1);
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        pass = lock === 1'b1;
        bus_write(CTRL, EN | CAL_START);
        wait_us(1.0);
        pass = pass && lock === 1'b0 && hold === 1'b1;
        wait_lock(LOCK_US + 20.0);
        pass = pass && lock === 1'b1 && searches == 2;
        bus_write(CTRL, 8'h00);
        wait_us(0.2);
        pass = pass && en_bias === 1'b0 && en_osc === 1'b0 && en_div === 1'b0 && en_tspc === 1'b0
               && hold === 1'b1 && en_pfd === 1'b0 && lock === 1'b0 && tail === 6'd0;
        report("calibrate_and_disable", pass, $sformatf("searches=%0d", searches));
    endtask

    // DR-32: the divider held low across the closing toggle of the step
    // that tries code 28 at tt, timed from the opening of the step before.
    // Codes 28 and 26 both lie below the target, so a step that reads 0 or
    // short still clears its bit, and the search must end on the code of an
    // undisturbed run with the same phase.
    task automatic case_stopped_divider();
        real durations [0:2];
        real lead;
        real close_time;
        real start;
        real worst_lock;
        real worst_excess;
        int  reference [0:1];
        int  runs;
        int  misses;

        durations[0] = 0.25e6;
        durations[1] = 0.5e6;
        durations[2] = 1.5e6;
        runs = 0;
        misses = 0;
        worst_lock = 0.0;
        worst_excess = -1.0e9;

        for (int phase = 0; phase < 2; phase++) begin
            power_on();
            use_corner(1);
            loop.start_phase = 0.5 * phase;
            bus_write(CTRL, EN | AUTO_RELOCK);
            wait_search(20.0);
            reference[phase] = bank;
        end

        for (int phase = 0; phase < 2; phase++) begin
            for (int length = 0; length < 3; length++) begin
                for (int offset = 0; offset < 5; offset++) begin
                    power_on();
                    use_corner(1);
                    loop.start_phase = 0.5 * phase;
                    count_watch = 1'b1;
                    start = $realtime;
                    bus_write(CTRL, EN | AUTO_RELOCK);
                    while (!(dut.u_search.state == 2'd2 && bank == 6'd24) && $realtime < start + 20.0e6) begin
                        @(posedge clk_logic);
                    end
                    close_time = $realtime + STEP_PS + WINDOW_PS;

                    // From 20 ns after the stop's start to 20 ns before its end
                    lead = 20.0e3 + offset * (durations[length] - 40.0e3) / 4.0;
                    #(close_time - lead - $realtime);
                    loop.stopped = 1'b1;
                    #(durations[length]);
                    loop.stopped = 1'b0;

                    wait_lock(LOCK_US + 20.0);
                    runs++;
                    if (lock !== 1'b1 || lock_time - start > LOCK_US * 1.0e6 || bank != reference[phase]
                        || count_excess > 1.0 || searches != 1) begin
                        misses++;
                        $display("stop miss: %.2f us from %.3f us before the close, phase %0d/2: code %0d, lock %0d at %.2f us, %s %.2f, searches %0d",
                                 durations[length] / 1.0e6, lead / 1.0e6, phase, bank, lock, (lock_time - start) / 1.0e6,
                                 "count over its code's", count_excess, searches);
                    end
                    if (lock === 1'b1 && lock_time - start > worst_lock) begin
                        worst_lock = lock_time - start;
                    end
                    if (count_excess > worst_excess) begin
                        worst_excess = count_excess;
                    end
                end
            end
        end
        report("dr32_stopped_divider", misses == 0 && runs == 30,
               $sformatf("runs=%0d misses=%0d codes=%0d,%0d worst_lock_us=%.2f most_over_count=%.2f",
                         runs, misses, reference[0], reference[1], worst_lock / 1.0e6, worst_excess));
    endtask

    // DR-33: a flat oscillator whose count at the end code is half a count
    // from the threshold, so the phase gives 5 or 6 counts off the target
    task automatic case_end_counts(input string name, input int end_code);
        real        edges;
        int         off;
        int         seen_5;
        int         seen_6;
        int         errors;
        logic [7:0] count_byte;

        edges  = (end_code == 63) ? 261.5 : 250.5;
        seen_5 = 0;
        seen_6 = 0;
        errors = 0;
        for (int phase = 0; phase < 16; phase++) begin
            power_on();
            loop.vdd = 1.2;
            loop.flat_table(TARGET_MHZ * edges / 256.0);
            loop.start_phase = phase / 16.0;
            bus_write(CTRL, EN);
            wait_search(30.0);
            bus_read(COUNT, count_byte);
            off = $signed(count_byte);
            off = (off < 0) ? -off : off;
            if (off == 5) begin
                seen_5++;
            end else if (off == 6) begin
                seen_6++;
            end
            if (bank != 6'(end_code) || out_of_range !== (off >= 6) || en_pfd !== (off < 6)) begin
                errors++;
                $display("%s: phase %0d/16 code %0d count %0d flag %0d released %0d",
                         name, phase, bank, $signed(count_byte), out_of_range, en_pfd);
            end
        end
        report(name, errors == 0 && seen_5 > 0 && seen_6 > 0,
               $sformatf("5_off=%0d 6_off=%0d of 16 phases, errors=%0d", seen_5, seen_6, errors));
    endtask

    // DR-33: a target beyond the end code that the control window reaches
    task automatic case_reach(input string name, input int end_code, input real beyond_mhz);
        real start;
        bit  pass;

        power_on();
        loop.vdd = 1.2;
        if (end_code == 0) begin
            loop.linear_table(9.5, 100.0, TARGET_MHZ - beyond_mhz, 0);
        end else begin
            loop.linear_table(9.5, 100.0, TARGET_MHZ + beyond_mhz, 63);
        end
        start = $realtime;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        pass = lock === 1'b1 && out_of_range === 1'b0 && bank == 6'(end_code) && searches == 1
               && lock_time - start < LOCK_US * 1.0e6;
        report(name, pass, $sformatf("code=%0d count=%0d vtune=%.3f lock_us=%.2f flag=%0d",
                                     bank, dut.u_search.count, loop.vtune, (lock_time - start) / 1.0e6,
                                     out_of_range));
    endtask

    // The acquisition time-out: 16 windows read after the release, then
    // the restart, before the 17th window closes
    task automatic case_acquisition_timeout();
        int  windows;
        real released;
        real restarted;
        real stop;
        bit  pass;

        power_on();
        loop.vdd = 1.2;
        loop.flat_table(TARGET_MHZ * 258.5 / 256.0);
        bus_write(CTRL, EN);
        wait_search(30.0);
        released = $realtime;
        windows = 0;
        stop = $realtime + 20.0 * WINDOW_PS;
        while (hold !== 1'b1 && $realtime < stop) begin
            @(negedge clk_logic);
            if (dut.u_lock_detect.window_done === 1'b1) begin
                windows++;
            end
        end
        restarted = $realtime;
        pass = hold === 1'b1 && windows == 16 && lock === 1'b0
               && restarted - release_time >= 16.0 * WINDOW_PS && restarted - release_time < 17.0 * WINDOW_PS;
        report("acquisition_timeout", pass,
               $sformatf("windows=%0d restart_after_windows=%.3f", windows, (restarted - release_time) / WINDOW_PS));
    endtask

    // DR-35: en_tspc rises with en_div, falls for at least one logic clock
    // after the search, and rises on the edge that releases the loop, so
    // the divider's first edge lands on the next reference edge
    task automatic case_release();
        real start;
        real low_ps;
        real error_ps;
        bit  pass;

        power_on();
        use_corner(1);
        start = $realtime;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        low_ps   = release_time - tspc_fall;
        error_ps = first_div_edge - (release_time + REF_PS);
        pass = t_tspc == t_div && en_tspc === 1'b1 && tspc_rise == release_time && hold_fall == release_time
               && low_ps >= 2.0 * REF_PS - 1.0 && first_div_edge > 0.0 && (error_ps < 100.0 && error_ps > -100.0)
               && lock === 1'b1 && lock_time - start < LOCK_US * 1.0e6;
        report("dr35_release", pass,
               $sformatf("en_tspc_low_ns=%.2f first_edge_error_ps=%.1f lock_us=%.2f", low_ps / 1.0e3, error_ps,
                         (lock_time - start) / 1.0e6));
    endtask

    // --------------------------------------------------------------------
    // Amplitude calibration
    // --------------------------------------------------------------------
    // Both calibrations on a corner's curve, with the frequency table of
    // the nearest signed-off corner
    task automatic case_amp_calibration(input int curve, input int corner);
        logic [7:0] status;
        logic [7:0] tail_read;
        real        start;
        int         first;
        int         second;
        int         misses;
        bit         order;
        bit         pass;

        power_on();
        use_corner(corner);
        use_amplitude(curve);
        start = $realtime;
        bus_write(CTRL, EN);
        wait_lock(LOCK_US + 20.0);
        bus_read(STATUS, status);
        bus_read(TAIL, tail_read);
        first  = expected_code(16);
        second = expected_code(bank);
        misses = calibration_misses(1);
        order  = cal_time[0] > t_osc && cal_time[0] < t_div && cal_time[1] > t_trial && cal_time[1] < t_release;
        pass = order && lock === 1'b1 && lock_time - start < LOCK_US * 1.0e6 && status == LOCKED
               && tail_read == 8'(second) && misses == 0 && !expected_error(16) && !expected_error(bank);
        report($sformatf("amp_calibration_%s", amp_name[curve]), pass,
               $sformatf("first=%0d (%.3f V at bank 16, expected %0d) tail=%0d (%.3f V at bank %0d, expected %0d) amp_error=%0d order=%0d lock_us=%.2f",
                         cal_code[0], loop.swing(cal_code[0], 16), first, tail_read, loop.swing(tail_read, bank), bank,
                         second, status[3], order, (lock_time - start) / 1.0e6));
    endtask

    // A curve out of reach: amp_error, the end code, release and lock. The
    // flag then stays until the first calibration of the next sequence
    // starts, and a reachable curve clears it.
    task automatic case_amp_out_of_reach(input string name, input int curve, input int end_code);
        logic [7:0] status;
        logic [7:0] tail_read;
        logic [7:0] after;
        real        start;
        bit         kept;
        bit         pass;

        power_on();
        use_corner(1);
        use_amplitude(curve);
        start = $realtime;
        bus_write(CTRL, EN | AUTO_RELOCK);
        wait_lock(LOCK_US + 20.0);
        bus_read(STATUS, status);
        bus_read(TAIL, tail_read);
        pass = lock === 1'b1 && lock_time - start < LOCK_US * 1.0e6 && status == (LOCKED | AMP_ERROR)
               && tail_read == 8'(end_code) && cal_ends == 2 && cal_code[0] == end_code && cal_code[1] == end_code
               && release_time > 0.0;

        use_amplitude(1);
        bus_write(CTRL, EN | CAL_START | AUTO_RELOCK);
        wait_us(1.0);
        kept = amp_error === 1'b1 && calibrations == 2;
        wait_lock(LOCK_US + 20.0);
        bus_read(STATUS, after);
        pass = pass && kept && after == LOCKED && calibrations == 4 && cal_ends == 4 && cal_bank[2] == 16
               && cal_code[2] == expected_code(16) && cal_code[3] == expected_code(bank) && cal_bank[3] == bank;
        report(name, pass, $sformatf("status=%02h tail=%0d released=%0d kept_through_hold=%0d status_after_recalibration=%02h tail_after=%0d",
                                     status, tail_read, release_time > 0.0, kept, after, tail));
    endtask

    // An acquisition time-out recalibrates: both calibrations again before
    // the second search's release
    task automatic case_amp_restart();
        int  first_releases;
        real stop;
        bit  pass;

        power_on();
        use_corner(1);
        loop.flat_table(TARGET_MHZ * 258.5 / 256.0);
        first_releases = releases;
        bus_write(CTRL, EN);
        stop = $realtime + 80.0e6;
        while (releases < first_releases + 2 && $realtime < stop) begin
            #(10000);
        end
        pass = releases == first_releases + 2 && searches == 2 && lock === 1'b0 && amp_error === 1'b0
               && calibration_misses(2) == 0 && cal_bank[1] == 63 && cal_bank[3] == 63;
        report("amp_restart", pass,
               $sformatf("searches=%0d calibrations=%0d codes=%0d,%0d,%0d,%0d at banks %0d,%0d,%0d,%0d",
                         searches, calibrations, cal_code[0], cal_code[1], cal_code[2], cal_code[3],
                         cal_bank[0], cal_bank[1], cal_bank[2], cal_bank[3]));
    endtask

    // A loss of lock with auto_relock recalibrates before it relocks
    task automatic case_amp_relock();
        bit locked;
        bit pass;

        power_on();
        use_corner(1);
        loop.forced = 1'b1;
        bus_write(CTRL, EN | AUTO_RELOCK);
        slip_after(2, locked);
        pass = locked && lock === 1'b0;
        wait_lock(LOCK_US + 20.0);
        pass = pass && lock === 1'b1 && searches == 2 && out_of_range === 1'b0 && amp_error === 1'b0
               && calibration_misses(2) == 0 && tail == 6'(expected_code(bank));
        report("amp_relock", pass,
               $sformatf("searches=%0d calibrations=%0d codes=%0d,%0d,%0d,%0d at banks %0d,%0d,%0d,%0d relocked=%0d",
                         searches, calibrations, cal_code[0], cal_code[1], cal_code[2], cal_code[3],
                         cal_bank[0], cal_bank[1], cal_bank[2], cal_bank[3], lock === 1'b1));
    endtask

    // DR-30: the target 40 MHz beyond what code 0 gives at vmid, 3 to 4
    // counts off, under the flag, and 10 MHz beyond the control window's
    // reach. Every restart runs both calibrations and the search, and the
    // fourth failure must still set out_of_range.
    task automatic case_near_miss();
        real start;
        real stop;
        bit  early;
        bit  pass;

        power_on();
        loop.vdd = 1.2;
        loop.linear_table(9.5, 100.0, TARGET_MHZ - 40.0, 0);
        start = $realtime;
        bus_write(CTRL, EN | AUTO_RELOCK);
        early = 1'b0;
        stop = $realtime + 400.0e6;
        while ($realtime < stop && out_of_range !== 1'b1) begin
            #(10000);
            if (lock === 1'b1) begin
                early = 1'b1;
            end
        end
        wait_us(1.0);
        pass = out_of_range === 1'b1 && !early && en_pfd === 1'b0 && searches == 4 && bank == 0
               && calibrations == 8 && calibration_misses(4) == 0 && dut.u_search.count > 250
               && dut.u_search.count < 256;
        report("dr30_near_miss", pass,
               $sformatf("searches=%0d calibrations=%0d count=%0d flag=%0d flag_us=%.1f",
                         searches, calibrations, dut.u_search.count, out_of_range,
                         ($realtime - start) / 1.0e6 - 1.0));
    endtask

    // --------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------
    initial begin
        string scale_text;
        string path_text;
        failures       = 0;
        cases          = 0;
        tail_checks    = 0;
        tail_errors    = 0;
        searches       = 0;
        releases       = 0;
        release_errors = 0;
        corner_name[0] = "ss";
        corner_name[1] = "tt";
        corner_name[2] = "ff";
        corner_vdd[0]  = 1.14;
        corner_vdd[1]  = 1.2;
        corner_vdd[2]  = 1.26;
        for (int corner = 0; corner < 3; corner++) begin
            table_scale[corner] = 1.0;
            table_path[corner]  = "";
            if ($value$plusargs($sformatf("table_%s=%%s", corner_name[corner]), path_text)) begin
                table_path[corner] = path_text;
            end
            if ($value$plusargs($sformatf("scale_%s=%%s", corner_name[corner]), scale_text)) begin
                table_scale[corner] = scale_text.atoreal();
            end
        end
        amp_curves();

        case_registers();
        case_power_up(0);
        case_power_up(1);
        case_power_up(2);
        case_out_of_range("out_of_range_above", TARGET_MHZ - 400.0);
        case_out_of_range("out_of_range_below", TARGET_MHZ + 400.0);
        case_jitter_lock();
        case_offset("dr7_offset_3mhz", 3.0e6, 40.0);
        case_offset("dr7_offset_0p2mhz", 0.2e6, 110.0);
        case_slip_restart();
        case_single_slip();
        case_repeated_failures();
        case_failure_count();
        case_spaced_slips();
        case_dropped_reference();
        case_count();
        case_reset_in_search();
        case_calibrate();
        case_search_grid();
        case_corner_phases();
        case_stopped_divider();
        case_end_counts("dr33_code0_counts", 0);
        case_end_counts("dr33_code63_counts", 63);
        case_reach("dr33_code0_reach_15mhz", 0, 15.0);
        case_reach("dr33_code0_reach_25mhz", 0, 25.0);
        case_reach("dr33_code63_reach_15mhz", 63, 15.0);
        case_reach("dr33_code63_reach_25mhz", 63, 25.0);
        case_acquisition_timeout();
        case_release();
        for (int curve = 0; curve < 5; curve++) begin
            case_amp_calibration(curve, (curve < 3) ? curve : (curve == 3) ? 0 : 2);
        end
        case_amp_out_of_reach("amp_out_of_reach_low", AMP_WEAK, 63);
        case_amp_out_of_reach("amp_out_of_reach_high", AMP_STRONG, 0);
        case_amp_restart();
        case_amp_relock();
        case_near_miss();
        report("dr35_every_release", release_errors == 0 && releases > 100,
               $sformatf("releases=%0d errors=%0d", releases, release_errors));
        report("tail_bus", tail_errors == 0 && tail_checks > 1000,
               $sformatf("checks=%0d errors=%0d", tail_checks, tail_errors));

        $display("bench failures %0d cases %0d", failures, cases);
        $finish;
    end

endmodule
