//-----------------------------------------------------------------------
// fcpll_restart_vco.va    Ring and divider restarted by the start flop
//-----------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// The phase is a port in divided cycles, so the deck can preset the
// ring's phase and read it back. While run is low the ring stands at a
// known phase (rest), as the synchronous stop leaves it, and it
// advances from there once the start flop raises run. The divided
// output stays low over the first three quarters of a divided cycle
// after rest, so the first rising edge comes N ring cycles after the
// start, as from a divider held in reset.
//
// The prescaler clock runs at seven times the divided rate, and each
// rising divided edge trails a rising pclk edge by a quarter of a pclk
// cycle.
module fcpll_restart_vco(vctrl, run, cycles, out, pclk);
    input vctrl, run;
    inout cycles;
    output out, pclk;
    electrical vctrl, run, cycles, out, pclk;

    parameter real f0    = 4.5e9;   // ring Hz at v0
    parameter real v0    = 0.35;    // V
    parameter real kvco  = 1.5e9;   // ring Hz/V
    parameter real n     = 18;      // divide ratio
    parameter real rest  = 0.0;     // divided cycles while stopped
    parameter real hold  = 20e-12;  // s, pull towards rest while stopped
    parameter real vdd   = 0.7;     // V
    parameter real slope = 20e-12;  // s, 10 to 90 % edge
    parameter real ratio = 7;       // prescaler cycles per divided cycle

    real running, rate, sharp, phase, enable;

    analog begin
        running = 0.5 * (1.0 + tanh(40.0 * (V(run) / vdd - 0.5)));
        rate    = (f0 + kvco * (V(vctrl) - v0)) / n;
        sharp   = 2.197 * n / (2.0 * `M_PI * f0 * slope);
        phase   = 2.0 * `M_PI * V(cycles);
        enable  = 0.5 * (1.0 + tanh(40.0 * (V(cycles) - rest - 0.75)));
        I(cycles) <+ ddt(V(cycles)) - running * rate + (1.0 - running) * (V(cycles) - rest) / hold;
        V(out)  <+ 0.5 * vdd * (1.0 + tanh(sharp * sin(phase))) * enable;
        V(pclk) <+ 0.5 * vdd * (1.0 + tanh(sharp / ratio * sin(ratio * phase + 0.5 * `M_PI)));
    end
endmodule
