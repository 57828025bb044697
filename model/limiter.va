// ==============================================================================
// limiter.va : fitted shunt current of the limiter
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module limiter(vraw, vss);
    inout vraw, vss;
    electrical vraw, vss;

    parameter real gleak  = 0     from [0:inf);    // sense stack, ohmic part, S
    parameter real isense = 1e-6  from [0:inf);    // sense stack at the knee, A
    parameter real vsense = 0.1   from (0:inf);    // its exponential slope, V
    parameter real gon    = 0.1   from (0:inf);    // shunt conductance above the knee, S
    parameter real vknee  = 1.5;                   // clamp level, V
    parameter real vslope = 1e-3  from (0:inf);    // shunt turn-on below the knee, V per e-fold

    real v, u, soft;

    analog begin
        v = V(vraw, vss);

        // ln(1 + exp(u)): exponential below the knee, a straight line of gon above
        u = (v - vknee) / vslope;
        if (u > 40)
            soft = u;
        else
            soft = ln(1 + exp(u));

        I(vraw, vss) <+ gleak * v + isense * exp(min((v - vknee) / vsense, 40)) + gon * vslope * soft;
    end
endmodule
