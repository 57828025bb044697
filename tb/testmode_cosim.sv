// ==============================================================================
// testmode_cosim.sv : d_cosim wrapper of the test-mode controller
// ==============================================================================

// The co-simulation steps in 100 ns ticks. ngspice can step back by up to one
// transient step after the controller has run ahead, and the shim reports
// every step back longer than one tick as an error.
`timescale 100ns / 100ns

module testmode_cosim (
    input  logic       test_clk,
    input  logic       test_data,
    input  logic       por_n,
    output logic [1:0] sel,
    output logic       load_en
);

    // ngspice hands over an input that is low from time 0 without an edge,
    // so por_n reaches the controller one tick late to assert its reset. A bench
    // that starts with por_n high still leaves the outputs unknown.
    logic core_por_n = 1'b1;

    always @(por_n) core_por_n = por_n;
    initial #1 core_por_n = por_n;

    testmode core (
        .test_clk (test_clk),
        .test_data(test_data),
        .por_n    (core_por_n),
        .sel      (sel),
        .load_en  (load_en)
    );

endmodule
