//-----------------------------------------------------------------------
// fcpll_divided_vco.va    Ring and divider as one divided clock
//-----------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Only the excess phase over the locked rate is a node, in divided
// cycles, so it stays small and the node tolerances stay tight over a
// long run. The locked rate is carried by $abstime.
//
// The prescaler clock runs at seven times the divided rate for every N.
// Each rising divided edge trails a rising pclk edge by a quarter of a
// pclk cycle, as the counter's output trails its clock, so that no two
// edges coincide and a count of pclk edges between divided edges is
// exact.
module fcpll_divided_vco(vctrl, out, pclk);
    input vctrl;
    output out, pclk;
    electrical vctrl, out, pclk, excess;

    parameter real flock = 4.5e9;   // ring Hz at vlock
    parameter real vlock = 0.35;    // V
    parameter real kvco  = 1.5e9;   // ring Hz/V
    parameter real n     = 18;      // divide ratio
    parameter real first = 5e-9;    // s, a rising output edge at vlock
    parameter real vdd   = 0.7;     // V
    parameter real slope = 20e-12;  // s, 10 to 90 % edge
    parameter real ratio = 7;       // prescaler cycles per divided cycle

    real rate, sharp, phase;

    analog begin
        rate  = flock / n;
        sharp = 2.197 / (2.0 * `M_PI * rate * slope);
        phase = 2.0 * `M_PI * (rate * ($abstime - first) + V(excess));
        I(excess) <+ ddt(V(excess)) - kvco * (V(vctrl) - vlock) / n;
        V(out)  <+ 0.5 * vdd * (1.0 + tanh(sharp * sin(phase)));
        V(pclk) <+ 0.5 * vdd * (1.0 + tanh(sharp / ratio * sin(ratio * phase + 0.5 * `M_PI)));
    end
endmodule
