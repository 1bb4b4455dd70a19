// ------------------------------------------------------------------------
// cutlo_osc.va   Behavioural oscillator with steep limited output
// ------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module cutlo_osc(vtune, outp, outn);
    input vtune;
    output outp, outn;
    electrical vtune, outp, outn;
    electrical excess;

    // --------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------
    parameter real f0     = 3.1424e9   from (0:inf);
    parameter real k1     = 100e6;
    parameter real k2     = 0;
    parameter real v0     = 0.6;
    parameter real fnom   = 3.1424e9   from (0:inf);
    parameter real phase0 = -0.25;
    parameter real amp    = 0.5        from (0:inf);
    parameter real gain   = 30         from [1:inf);
    parameter real cin    = 0.5e-12    from [0:inf);
    parameter real tland  = 50e-15     from (0:inf);
    parameter real hmax   = 160e-12    from (0:inf);

    real dv, freq, phase, wave, half, remaining;

    analog begin
        dv = V(vtune) - v0;
        freq = f0 + k1 * dv + k2 * dv * dv;

        // Varactor load on vtune
        I(vtune) <+ ddt(cin * V(vtune));

        // Excess phase
        // The node holds the cycles beyond fnom * t, not the whole phase,
        // so it stays near zero in lock and the solver's relative tolerance
        // stays tight. It is pinned to zero at time zero, because analysis()
        // is never true in the operating point of a transient here. The
        // 1e-9 scale turns a 1 MHz offset into 1 mA, a circuit-sized current.
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (ddt(V(excess)) - (freq - fnom));

        phase = fnom * $abstime + V(excess) + phase0;
        wave = tanh(gain * sin(`M_TWO_PI * phase));

        // Edge landing
        // A time point is put just past every zero crossing, because a
        // bridge on this output posts its edge at the first accepted time
        // point and does not interpolate. The rest of the half cycle is cut
        // into equal steps no longer than hmax (the run's maximum step), so
        // that a bound shorter than the step just taken never rejects it.
        half = floor(2.0 * phase) + 1.0;
        remaining = (0.5 * half - phase) / max(freq, 0.1 * fnom) + tland;
        $bound_step(remaining / -floor(-remaining / hmax));

        V(outp) <+ amp * wave;
        V(outn) <+ -amp * wave;
    end
endmodule
