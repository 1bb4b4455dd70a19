// ------------------------------------------------------------------------
// cutlo_vco.va   Bank-coded behavioural oscillator with steep output
// ------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module cutlo_vco(vtune, code, en, outp, outn);
    input vtune, code, en;
    output outp, outn;
    electrical vtune, code, en, outp, outn;
    electrical excess;

    // --------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------
    parameter real fmax   = 3.43e9     from (0:inf);
    parameter real a      = 6.6e-3;
    parameter real b      = -0.076;
    parameter real vmid   = 0.6;
    parameter real vcode  = 1.2        from (0:inf);
    parameter real ven    = 1.2        from (0:inf);
    parameter real fnom   = 3.1424e9   from (0:inf);
    parameter real phase0 = -0.25;
    parameter real amp    = 0.5        from (0:inf);
    parameter real gain   = 30         from [1:inf);
    parameter real cin    = 0.5e-12    from [0:inf);
    parameter real tland  = 50e-15     from (0:inf);
    parameter real hmax   = 160e-12    from (0:inf);

    real bank, enable, argument, freq, phase, wave, half, remaining;

    analog begin
        // Bank code and enable
        // The code arrives as a voltage from 0 to vcode for codes 0 to 63.
        bank = 63.0 * min(max(V(code) / vcode, 0.0), 1.0);
        enable = min(max(V(en) / ven, 0.0), 1.0);

        argument = max(1.0 + a * bank + b * (V(vtune) - vmid), 1e-3);
        freq = fmax / sqrt(argument);

        // Varactor load on vtune
        I(vtune) <+ ddt(cin * V(vtune));

        // Excess phase
        // The node holds the cycles beyond fnom * t and is pinned to zero
        // at time zero, as in the single-band model, because analysis()
        // is never true in the operating point of a transient here.
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (ddt(V(excess)) - (freq - fnom));

        phase = fnom * $abstime + V(excess) + phase0;
        wave = tanh(gain * sin(`M_TWO_PI * phase));

        // Edge landing
        // A time point is put just past every zero crossing, because a
        // bridge on this output posts its edge at the first accepted time
        // point. The rest of the half cycle is cut into equal steps no
        // longer than hmax. A disabled oscillator sets no bound.
        if (enable > 0.5) begin
            half = floor(2.0 * phase) + 1.0;
            remaining = (0.5 * half - phase) / max(freq, 0.1 * fnom) + tland;
            $bound_step(remaining / -floor(-remaining / hmax));
        end

        // A disabled oscillator rests at its low level
        V(outp) <+ amp * (enable * wave + enable - 1.0);
        V(outn) <+ -amp * (enable * wave + enable - 1.0);
    end
endmodule
