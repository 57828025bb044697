// ==============================================================================
// regulator.va : series regulator with dropout, bandwidth and slew
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module regulator(vraw, vreg, vref, vss);
    inout vraw, vreg, vref, vss;
    electrical vraw, vreg, vref, vss;
    electrical target;

    parameter real gain      = 2       from (0:inf);    // vreg over vref at 3 uA
    parameter real rout      = 1e3     from (0:inf);    // closed-loop output resistance
    parameter real rdrop     = 10e3    from (0:inf);    // pass device fully on
    parameter real bandwidth = 100e3   from (0:inf);    // Hz, large-signal loop bandwidth
    parameter real slew_rate = 1e6     from (0:inf);    // V/s
    parameter real iq        = 1e-6    from [0:inf);    // bias, amplifier, divider and reset
    parameter real ismooth   = 1e-9    from (0:inf);    // corner width of the output current

    // The state equation is scaled to microseconds, so its residual is of order one.
    localparam real time_unit = 1e-6;

    real vset, omega, ipass, isource, isink;

    analog begin
        vset  = gain * V(vref, vss);
        omega = 2 * `M_PI * bandwidth;

        // loop state from empty: d(target)/dt = slew_rate tanh(omega (vset - target) / slew_rate)
        I(target) <+ time_unit * ddt(V(target));
        I(target) <+ -time_unit * slew_rate * tanh(omega * (vset - V(target)) / slew_rate);

        // pass current: the loop's output, or the pass device fully on in dropout
        ipass = min(V(vraw, vreg) / rdrop, (V(target) - V(vreg, vss)) / rout);

        // The pass device only sources, so a negative share goes to the sink on vreg.
        if (ipass > 40 * ismooth)
            isource = ipass;
        else
            isource = ismooth * ln(1 + exp(ipass / ismooth));
        isink = isource - ipass;

        I(vraw, vreg) <+ isource;
        I(vreg, vss)  <+ isink;

        I(vraw, vss) <+ iq * tanh(V(vraw, vss) / 0.1);
    end
endmodule
