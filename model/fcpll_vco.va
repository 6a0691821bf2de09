//-----------------------------------------------------------------------
// fcpll_vco.va    Behavioural ring oscillator of the loop model
//-----------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// The phase is a node in cycles, integrated with ddt, because the event
// functions (cross, timer, idtmod, transition) give wrong results here.
module fcpll_vco(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out, phase;

    parameter real f0    = 4.5e9;   // Hz at vctrl = v0
    parameter real v0    = 0.35;    // V
    parameter real kvco  = 1.0e9;   // Hz/V
    parameter real vdd   = 0.7;     // V
    parameter real sharp = 12.0;    // edge sharpness of the output

    analog begin
        I(phase) <+ ddt(V(phase)) - (f0 + kvco * (V(vctrl) - v0));
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharp * sin(2.0 * `M_PI * V(phase))));
    end
endmodule
