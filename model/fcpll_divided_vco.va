//-----------------------------------------------------------------------
// fcpll_divided_vco.va    Ring and divider as one divided clock
//-----------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Only the excess phase over the locked rate is a node, in divided
// cycles, so it stays small and the node tolerances stay tight over a
// long run. The locked rate is carried by $abstime.
module fcpll_divided_vco(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out, excess;

    parameter real flock = 4.5e9;   // ring Hz at vlock
    parameter real vlock = 0.35;    // V
    parameter real kvco  = 1.5e9;   // ring Hz/V
    parameter real n     = 18;      // divide ratio
    parameter real first = 5e-9;    // s, a rising output edge at vlock
    parameter real vdd   = 0.7;     // V
    parameter real slope = 20e-12;  // s, 10 to 90 % edge

    real rate, sharp;

    analog begin
        rate  = flock / n;
        sharp = 2.197 / (2.0 * `M_PI * rate * slope);
        I(excess) <+ ddt(V(excess)) - kvco * (V(vctrl) - vlock) / n;
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharp * sin(2.0 * `M_PI * (rate * ($abstime - first) + V(excess)))));
    end
endmodule
