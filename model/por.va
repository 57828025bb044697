// ==============================================================================
// por.va : reset comparator with hysteresis by positive feedback
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module por(vreg, vref, por_n, vss);
    inout vreg, vref, por_n, vss;
    electrical vreg, vref, por_n, vss;
    electrical state;

    parameter real rise_ratio = 1.75  from (0:inf);    // release level over vref
    parameter real fall_ratio = 1.65  from (0:inf);    // re-assertion level over vref
    parameter real width      = 2e-3  from (0:inf);    // V, comparator input window
    parameter real delay      = 50e-9 from (0:inf);    // s, time constant of the decision
    parameter real rout       = 10e3  from (0:inf);    // output stage

    localparam real time_unit = 1e-6;

    real threshold;

    analog begin
        // The released state lowers its own threshold, so both states hold between the levels.
        threshold = V(vref, vss) * (rise_ratio - (rise_ratio - fall_ratio) * V(state));

        // delay d(state)/dt = (decision - state)
        I(state) <+ time_unit * delay * ddt(V(state));
        I(state) <+ -time_unit * (0.5 * (1 + tanh((V(vreg, vss) - threshold) / width)) - V(state));

        // por_n in the vreg domain
        I(por_n, vss) <+ (V(por_n, vss) - V(state) * V(vreg, vss)) / rout;
    end
endmodule
