// ==============================================================================
// multiplier.va : class-C square-law model of the voltage multiplier
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module multiplier(rf, vraw, vss);
    inout rf, vraw, vss;
    electrical rf, vraw, vss;
    electrical quadrature, envelope;

    parameter integer stages    = 2       from [1:inf);
    parameter real    frequency = 915e6   from (0:inf);
    parameter real    kd_w_l    = 50e-6   from (0:inf);    // Kd W / L of one diode, A/V^2
    parameter real    vt        = 0.2     from [0:inf);    // diode threshold at zero raw rail
    parameter real    body      = 0       from [0:inf);    // threshold rise per volt of raw rail
    parameter real    gleak     = 0       from [0:inf);    // reverse conduction of the diodes, S
    parameter real    theta     = 0       from [0:inf);    // Kd W / L reduction per volt of peak overdrive
    parameter real    harmonic  = 1       from (0:inf);    // first harmonic over the square law's
    parameter real    gloss     = 0       from [0:inf);    // loss conductance at rf, S
    parameter real    cin       = 100e-15 from [0:inf);    // input capacitance at the rf port
    parameter real    cin_slope = 0;                       // its change with the amplitude, F/V
    parameter real    cin_rail  = 0;                       // its change with the raw rail, F/V
    parameter real    cin_cross = 0;                       // and with their product, F/V^2
    parameter real    cout      = 1e-12   from [0:inf);    // storage capacitor and pump charge per volt
    parameter real    vfloor    = 1e-3    from (0:inf);    // amplitude floor at rest
    parameter real    periods   = 2       from (0:inf);    // envelope time constant in RF periods

    localparam real margin = 1e-6;

    real omega, vrf, amplitude, vbias, x, phi, idc_shape, id1_shape, gain, idc, id1;

    analog begin
        omega = 2 * `M_PI * frequency;
        vrf   = V(rf, vss);

        // quadrature of the rf voltage, v'/omega, on a 1 ohm internal node
        I(quadrature) <+ V(quadrature);
        I(quadrature) <+ -ddt(vrf) / omega;

        // Amplitude of the sine at rf, sqrt(v^2 + (v'/omega)^2), through a first-order
        // envelope of a few periods. Taken directly, the conductance would depend on
        // v' and could make the rf node's capacitance negative at the conduction edge.
        I(envelope) <+ V(envelope) - sqrt(vrf * vrf + V(quadrature) * V(quadrature) + vfloor * vfloor);
        I(envelope) <+ periods / frequency * ddt(V(envelope));
        amplitude = sqrt(V(envelope) * V(envelope) + vfloor * vfloor);

        // diode bias and conduction
        vbias = -V(vraw, vss) / (2 * stages);
        x     = (vt + body * V(vraw, vss) - vbias) / amplitude;

        // Pulse shapes of Idc and the first harmonic against x = cos(angle / 2).
        // The ends are cut a little inside +-1, where the derivatives of acos and
        // sqrt cancel only in exact arithmetic.
        if (x >= 1 - margin) begin
            idc_shape = 0;
            id1_shape = 0;
        end else if (x <= -1 + margin) begin
            idc_shape = `M_PI * (1 + 2 * x * x);
            id1_shape = -2 * `M_PI * x;
        end else begin
            phi       = acos(x);
            idc_shape = phi * (1 + 2 * x * x) - 3 * x * sin(phi);
            id1_shape = sin(phi) * (2 * x * x / 3 + 4.0 / 3) - 2 * x * phi;
        end

        // one diode's currents, each diode carrying the output current
        gain = kd_w_l / (1 + theta * amplitude * max(1 - x, 0));
        idc  = gain * amplitude * amplitude / (4 * `M_PI) * idc_shape;
        id1  = gain * amplitude * amplitude / (2 * `M_PI) * id1_shape;

        // rf port: 2N diodes in parallel at the fundamental, and the input capacitance
        I(rf, vss) <+ (harmonic * 2 * stages * id1 / amplitude + gloss) * vrf;
        I(rf, vss) <+ (cin + cin_slope * amplitude + (cin_rail + cin_cross * amplitude) * V(vraw, vss)) * ddt(vrf);

        // raw rail: delivered current and the charge held in the pumps
        I(vss, vraw) <+ idc - gleak * V(vraw, vss);
        I(vraw, vss) <+ cout * ddt(V(vraw, vss));
    end
endmodule
