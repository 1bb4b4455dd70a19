// ------------------------------------------------------------------------
// cutlo_vco.va   Oscillator and divider chain for the cold start
// ------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module cutlo_vco(ratio, en_osc, en_div, en_tspc, outp, outn);
    input ratio, en_osc, en_div, en_tspc;
    output outp, outn;
    electrical ratio, en_osc, en_div, en_tspc, outp, outn;
    electrical excess, cycles;

    // --------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------
    parameter real fnom   = 3.1424e9   from (0:inf);
    parameter real ven    = 1.2        from (0:inf);
    parameter real phase0 = 0.0;
    parameter real delay  = 0.0        from [0:inf);
    parameter real first  = 16.0       from [1:inf);
    parameter real amp    = 0.5        from (0:inf);
    parameter real gain   = 30         from [1:inf);
    parameter real tland  = 50e-15     from (0:inf);
    parameter real hmax   = 1e-9       from (0:inf);
    parameter real treset = 1e-9       from (0:inf);
    parameter real tsettle = 26e-12    from [0:inf);
    parameter real skew   = 0.1        from [0:4);

    real freq, phase, clock, count, running, next, remaining, since, wave, offset, cycle;

    analog begin
        // Oscillator frequency
        // ratio carries the frequency over fnom, so the node stays near 1.
        freq = fnom * max(V(ratio), 0.1);

        // Excess phase
        // The node holds the oscillator cycles beyond fnom * t and is
        // pinned to zero at time zero, because analysis() is never true in
        // the operating point of a transient here.
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (ddt(V(excess)) - (freq - fnom));

        phase = fnom * $abstime + V(excess) + phase0;
        clock = 0.5 * phase;

        // Divide-by-16 reset
        // The cycles node counts div_clk cycles while every enable is high
        // and decays to zero within a few nanoseconds while any is low, so
        // clock less cycles is div_clk's phase at the release. A node that
        // tracked the phase and froze would step in charge at each switch,
        // which stops the time step control.
        // The enables act smoothly between a quarter and three quarters
        // of ven, because a switch at one level on a ramp draws the time
        // steps towards it until they vanish.
        running = min(max(2.0 * V(en_osc) / ven - 0.5, 0.0), 1.0)
                  * min(max(2.0 * V(en_div) / ven - 0.5, 0.0), 1.0)
                  * min(max(2.0 * V(en_tspc) / ven - 0.5, 0.0), 1.0);
        if ($abstime <= 0)
            I(cycles) <+ V(cycles);
        else
            I(cycles) <+ 1e-9 * (ddt(V(cycles)) - running * 0.5 * freq
                                 + (1.0 - running) * V(cycles) / treset);

        // div_clk rising edges since the release, less the chain's delay
        count = clock - floor(clock - V(cycles)) - 0.5 * delay * freq;

        // A held chain sits high, as the TSPC cells hold it, so the output
        // falls half a period before its first rising edge. The wave leaves
        // the high level a quarter period before that fall, where it is
        // flat, because a step in an output that depends on the phase stops
        // the Newton iteration at that edge.
        // The falling edge comes skew div_clk cycles late, because in lock
        // a falling edge that meets the reference's crowds the time steps.
        // Only rising edges are compared, and the search counts edges.
        offset = count - first - 16.0 * floor((count - first) / 16.0);
        if (offset >= 4.0 && offset < 12.0)
            offset = offset - skew;
        if (running > 0.5 && count >= first - 12.0)
            wave = tanh(gain * sin(`M_TWO_PI * offset / 16.0));
        else
            wave = 1.0;

        // Edge landing
        // A time point is put just past every output edge, because a
        // bridge on this output posts its edge at the first accepted time
        // point. The rest of the half period is cut into equal steps no
        // longer than hmax. A held chain sets no bound.
        // A second point is put tsettle past each edge, where the
        // divider's analog output crosses its middle, because the input
        // bridge there posts the edge at the first point past it.
        if (running > 0.5) begin
            cycle = first + 16.0 * floor((count - first) / 16.0);
            if (count < first - 8.0 + skew)
                next = first - 8.0 + skew;
            else if (count < first)
                next = first;
            else if (count < cycle + 8.0 + skew)
                next = cycle + 8.0 + skew;
            else
                next = cycle + 16.0;
            remaining = (next - count) / (0.5 * freq) + tland;
            if (count >= first) begin
                if (count < cycle + 8.0 + skew)
                    since = (count - cycle) / (0.5 * freq);
                else
                    since = (count - cycle - 8.0 - skew) / (0.5 * freq);
                if (since < tsettle)
                    remaining = min(remaining, tsettle - since + tland);
            end
            $bound_step(remaining / -floor(-remaining / hmax));
        end

        V(outp) <+ amp * wave;
        V(outn) <+ -amp * wave;
    end
endmodule
