// ------------------------------------------------------------------------
// cutlo_edges.va   Oscillator seen through its divide-by-32
// ------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module cutlo_edges(vtune, outp, outn);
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
    parameter real ratio  = 32         from [2:inf);
    parameter real first  = 4          from [0:inf);
    parameter real amp    = 0.5        from (0:inf);
    parameter real gain   = 30         from [1:inf);
    parameter real cin    = 0.5e-12    from [0:inf);
    parameter real tland  = 50e-15     from (0:inf);
    parameter real hmax   = 160e-12    from (0:inf);

    real dv, freq, phase, divided, wave, half, remaining;

    analog begin
        dv = V(vtune) - v0;
        freq = f0 + k1 * dv + k2 * dv * dv;

        // Varactor load on vtune
        I(vtune) <+ ddt(cin * V(vtune));

        // Excess phase
        // As in cutlo_osc: the node holds the oscillator cycles beyond
        // fnom * t and is pinned to zero at time zero.
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (ddt(V(excess)) - (freq - fnom));

        // Divided wave
        // The oscillator's rising zero crossings fall on whole cycles of
        // phase. The output rises on crossing first and every ratio-th
        // after it, and falls half a period later, as a divider with
        // half its count high would.
        phase = fnom * $abstime + V(excess) + phase0;
        divided = (phase - first) / ratio;
        wave = tanh(gain * sin(`M_TWO_PI * divided));

        // Edge landing
        // A time point is put just past every output edge, because a
        // bridge on this output posts its edge at the first accepted time
        // point. The rest of the half period is cut into equal steps no
        // longer than hmax.
        half = floor(2.0 * divided) + 1.0;
        remaining = (0.5 * half - divided) * ratio / max(freq, 0.1 * fnom) + tland;
        $bound_step(remaining / -floor(-remaining / hmax));

        V(outp) <+ amp * wave;
        V(outn) <+ -amp * wave;
    end
endmodule
