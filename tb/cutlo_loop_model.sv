// ------------------------------------------------------------------------
// cutlo_loop_model.sv   Behavioural oscillator, divider, detector and filter
// ------------------------------------------------------------------------
`timescale 1ps / 1fs

module cutlo_loop_model (
    input  logic       ref_clk,
    input  logic       en_bias,
    input  logic       en_osc,
    input  logic       en_div,
    input  logic       en_tspc,
    input  logic       hold,
    input  logic       en_pfd,
    input  logic [5:0] bank,
    input  logic [5:0] tail,
    input  logic [1:0] icp,
    output logic       div_clk,
    output logic       amp_high
);

    // --------------------------------------------------------------------
    // Loop values
    // --------------------------------------------------------------------
    localparam real FREF        = 98.2e6;
    localparam real RATIO       = 32.0;
    localparam real R1          = 22.0e3;
    localparam real C1          = 45.0e-12;
    localparam real C2          = 1.0e-12;
    localparam real R3          = 6.0e3;
    localparam real C3          = 1.0e-12;
    localparam real ICP_STEP    = 50.0e-6;
    localparam real RESET_PS    = 100.0;
    localparam real MARGIN      = 0.3;

    // The hold buffer is modelled as a pull of every filter node to vmid,
    // settling to 1% in 2.3 us as the pump does at tt from a discharged filter.
    localparam real HOLD_TAU    = 0.5e-6;

    // The tank and the peak detector follow a change of code or enable
    // after AMP_SETTLE_PS, between 15 and 16 reference cycles, so that a
    // calibration that reads a decision made before the 16th reference edge
    // after its code change reads the code before. The comparator's output
    // moves COMPARE_PS after the reference edge on which it decides.
    localparam real AMP_SETTLE_PS = 155000.0;
    localparam real COMPARE_PS    = 300.0;

    // --------------------------------------------------------------------
    // Settings, written by the testbench
    // --------------------------------------------------------------------
    real         f_low  [0:63];   // MHz at vtune = MARGIN
    real         f_high [0:63];   // MHz at vtune = vdd - MARGIN
    real         vdd;
    real         start_phase;     // start-up of the CML divider, in divider periods
    bit          dead;            // oscillator never starts
    bit          stopped;         // divider output held low
    bit          forced;          // divider edges forced onto the reference
    real         forced_offset;   // oscillator offset in forced mode (Hz)
    real         jitter_ps;       // rms edge jitter in forced mode
    int unsigned seed;
    bit          slip_request;    // swallow one divider cycle
    real         swing_tail [0:63];   // V differential peak at bank code 16
    real         swing_bank [0:63];   // swing at a bank code over the swing at code 16
    real         swing_limit;         // V, the largest swing
    real         amp_threshold;       // V

    // --------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------
    real         v1;
    real         vc1;
    real         vtune;
    real         t_last;
    bit          up;
    bit          dn;
    bit          seg_hold;
    real         seg_current;
    logic        div_osc;
    logic        div_forced;
    int          slips;
    real         slip_time [0:15];
    logic [5:0]  tail_settled;
    logic [5:0]  bank_settled;
    logic        osc_settled;

    assign div_clk = stopped ? 1'b0 : (forced && en_pfd) ? div_forced : div_osc;

    initial begin
        vdd           = 1.2;
        start_phase   = 0.0;
        dead          = 1'b0;
        stopped       = 1'b0;
        forced        = 1'b0;
        forced_offset = 0.0;
        jitter_ps     = 0.0;
        seed          = 32'd1;
        slip_request  = 1'b0;
        div_osc       = 1'b0;
        div_forced    = 1'b0;
        slips         = 0;
        swing_limit   = 1.2;
        amp_threshold = 0.7;
        amp_high      = 1'b0;
        tail_settled  = 6'd0;
        bank_settled  = 6'd0;
        osc_settled   = 1'b0;
        up            = 1'b0;
        dn            = 1'b0;
        discharge();
        for (int code = 0; code < 64; code++) begin
            f_low[code]      = 0.0;
            f_high[code]     = 0.0;
            swing_tail[code] = 0.0;
            swing_bank[code] = 1.0;
        end
    end

    // --------------------------------------------------------------------
    // Tables
    // --------------------------------------------------------------------
    // One line a code: code f_low_window_mhz f_high_window_mhz. Lines
    // starting with # are comments. Returns the number of codes read.
    function automatic int load_table(input string path, input real scale);
        int    stream;
        int    code;
        int    fields;
        int    count;
        real   low;
        real   high;
        string line;
        bit    seen [0:63];

        count = 0;
        for (int index = 0; index < 64; index++) begin
            seen[index] = 1'b0;
        end
        stream = $fopen(path, "r");
        if (stream == 0) begin
            $display("model: no table %s", path);
            return 0;
        end
        while ($fgets(line, stream)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") begin
                continue;
            end
            fields = $sscanf(line, "%d %f %f", code, low, high);
            if (fields != 3 || code < 0 || code > 63 || seen[code] || low <= 0.0 || high <= 0.0) begin
                $display("model: cannot read line of %s: %s", path, line);
                $fclose(stream);
                return 0;
            end
            seen[code]   = 1'b1;
            f_low[code]  = low * scale;
            f_high[code] = high * scale;
            count++;
        end
        $fclose(stream);
        return count;
    endfunction

    // Constant step and gain, centred so that code centre has frequency
    // center_mhz at vmid
    function automatic void linear_table(input real step_mhz, input real gain_mhz_per_v,
                                         input real center_mhz, input int center);
        real reach;
        reach = gain_mhz_per_v * (vdd / 2.0 - MARGIN);
        for (int code = 0; code < 64; code++) begin
            f_low[code]  = center_mhz - step_mhz * (code - center) - reach;
            f_high[code] = center_mhz - step_mhz * (code - center) + reach;
        end
    endfunction

    function automatic void flat_table(input real mhz);
        for (int code = 0; code < 64; code++) begin
            f_low[code]  = mhz;
            f_high[code] = mhz;
        end
    endfunction

    // Oscillator frequency in Hz; the gain is zero outside the window
    function automatic real frequency(input int code, input real voltage);
        real low_v;
        real high_v;
        real clamped;
        low_v   = MARGIN;
        high_v  = vdd - MARGIN;
        clamped = (voltage < low_v) ? low_v : (voltage > high_v) ? high_v : voltage;
        return 1.0e6 * (f_low[code] + (f_high[code] - f_low[code]) * (clamped - low_v) / (high_v - low_v));
    endfunction

    // vtune needed for code to sit on the target, and whether it is in the window
    function automatic real needed_vtune(input int code);
        real target;
        target = FREF * RATIO / 1.0e6;
        return MARGIN + (target - f_low[code]) * (vdd - 2.0 * MARGIN) / (f_high[code] - f_low[code]);
    endfunction

    // --------------------------------------------------------------------
    // Filter
    // --------------------------------------------------------------------
    function automatic void discharge();
        v1     = 0.0;
        vc1    = 0.0;
        vtune  = 0.0;
        t_last = $realtime;
        seg_hold    = 1'b0;
        seg_current = 0.0;
    endfunction

    // Exact update over a segment of constant pump current. C3 is lumped
    // with C2 for the charge, and vtune lags the pump node through R3 C3.
    function automatic void advance();
        real dt;
        real vmid;
        real c2_total;
        real c_total;
        real tau;
        real charge;
        real difference;
        real settled;
        real decay;

        dt = ($realtime - t_last) * 1.0e-12;
        t_last = $realtime;
        if (dt <= 0.0) begin
            return;
        end
        vmid = vdd / 2.0;

        if (seg_hold) begin
            decay = $exp(-dt / HOLD_TAU);
            v1    = vmid + (v1 - vmid) * decay;
            vc1   = vmid + (vc1 - vmid) * decay;
            vtune = vmid + (vtune - vmid) * decay;
            return;
        end

        c2_total   = C2 + C3;
        c_total    = C1 + c2_total;
        tau        = R1 * C1 * c2_total / c_total;
        charge     = C1 * vc1 + c2_total * v1 + seg_current * dt;
        settled    = seg_current * R1 * C1 / c_total;
        difference = settled + (v1 - vc1 - settled) * $exp(-dt / tau);
        v1         = (charge + C1 * difference) / c_total;
        vc1        = v1 - difference;
        if (v1 < 0.0) begin
            vc1 = vc1 - v1;
            v1  = 0.0;
        end
        if (v1 > vdd) begin
            vc1 = vc1 - (v1 - vdd);
            v1  = vdd;
        end
        vtune = v1 + (vtune - v1) * $exp(-dt / (R3 * C3));
    endfunction

    function automatic void segment();
        seg_hold    = hold && en_bias;
        seg_current = en_pfd ? ICP_STEP * (icp + 1) * (real'(up) - real'(dn)) : 0.0;
    endfunction

    always @(hold or en_bias or en_pfd or icp) begin
        advance();
        if (!en_pfd) begin
            up = 1'b0;
            dn = 1'b0;
        end
        segment();
    end

    // --------------------------------------------------------------------
    // Detector
    // --------------------------------------------------------------------
    always @(posedge ref_clk) begin
        if (en_pfd) begin
            advance();
            up = 1'b1;
            segment();
        end
    end

    always @(posedge div_clk) begin
        if (en_pfd) begin
            advance();
            dn = 1'b1;
            segment();
        end
    end

    always begin
        wait (up && dn);
        #(RESET_PS);
        advance();
        up = 1'b0;
        dn = 1'b0;
        segment();
    end

    // --------------------------------------------------------------------
    // Amplitude and its comparator
    // --------------------------------------------------------------------
    function automatic real swing(input int tail_code, input int bank_code);
        real value;
        value = swing_tail[tail_code] * swing_bank[bank_code];
        return (value > swing_limit) ? swing_limit : value;
    endfunction

    // The detector's reading as a binary search sees it, for the testbench
    function automatic bit reads_high(input int tail_code, input int bank_code);
        return swing(tail_code, bank_code) > amp_threshold;
    endfunction

    always @(tail or bank or en_osc) begin
        tail_settled <= #(AMP_SETTLE_PS) tail;
        bank_settled <= #(AMP_SETTLE_PS) bank;
        osc_settled  <= #(AMP_SETTLE_PS) en_osc && !dead;
    end

    always @(posedge ref_clk) begin
        bit decision;
        decision = osc_settled === 1'b1 && reads_high(tail_settled, bank_settled);
        amp_high <= #(COMPARE_PS) decision;
    end

    // --------------------------------------------------------------------
    // Oscillator and divider
    // --------------------------------------------------------------------
    function automatic bit running();
        return en_osc && en_div && !dead;
    endfunction

    // While en_tspc is low the TSPC chain is held in reset with its output
    // high, as the cells hold it, so the output falls half an output period
    // after the reset ends and first rises one output period (16 periods of
    // its input) after it. After power-up the CML divider's own start-up,
    // start_phase of a period, comes before that.
    always begin
        div_osc = 1'b0;
        wait (en_osc && en_div && !dead);
        advance();
        #(start_phase * 1.0e12 * RATIO / frequency(bank, vtune));
        while (running()) begin
            if (!en_tspc) begin
                div_osc = 1'b1;
                wait (en_tspc || !(en_osc && en_div && !dead));
                continue;
            end
            advance();
            #(0.5e12 * RATIO / frequency(bank, vtune));
            if (!en_tspc) begin
                continue;
            end
            if (!div_osc && slip_request && !(forced && en_pfd)) begin
                slip_request = 1'b0;
                advance();
                #(1.0e12 * RATIO / frequency(bank, vtune));
            end
            div_osc = ~div_osc;
        end
    end

    // Forced edges start on the reference edge after release. Slips are
    // the times when an edge crosses a falling reference edge.
    always begin
        real    period;
        real    start;
        real    offset;
        real    edge_time;
        real    jitter;
        int     n;
        int     cycle;
        int     last_cycle;

        div_forced = 1'b0;
        wait (forced && en_pfd);
        @(posedge ref_clk);
        start     = $realtime;
        period    = 1.0e12 / FREF * (FREF * RATIO) / (FREF * RATIO + forced_offset);
        n         = 0;
        last_cycle = 0;
        while (forced && en_pfd) begin
            offset    = n * (period - 1.0e12 / FREF);
            cycle      = $rtoi($floor((offset + 0.5e12 / FREF) * FREF / 1.0e12));
            if (cycle != last_cycle && slips < 16) begin
                slip_time[slips] = start + n * period;
                slips++;
            end
            last_cycle = cycle;
            jitter    = gaussian() * jitter_ps;
            edge_time = start + n * period + jitter;
            if (edge_time > $realtime) begin
                #(edge_time - $realtime);
            end
            if (slip_request) begin
                slip_request = 1'b0;
            end else begin
                div_forced = 1'b1;
            end
            #(period / 2.0);
            div_forced = 1'b0;
            n++;
        end
    end

    // Sum of twelve uniform numbers, from a fixed-seed generator
    function automatic real gaussian();
        real sum;
        sum = 0.0;
        for (int index = 0; index < 12; index++) begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            sum  = sum + real'(seed) / 4294967296.0;
        end
        return sum - 6.0;
    endfunction

endmodule
