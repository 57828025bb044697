// ==============================================================================
// testmode_tb.sv : self-checking bench of the test-mode controller
// ==============================================================================

`timescale 1ns / 1ps

module testmode_tb;

    localparam logic [15:0] KEY    = 16'hA5C3;
    localparam real         PERIOD = 1000.0;

    logic       test_clk  = 1'b0;
    logic       test_data = 1'b0;
    logic       por_n     = 1'b1;
    logic [1:0] sel;
    logic       load_en;

    int failures  = 0;
    int x_outputs = 0;

    testmode dut (
        .test_clk (test_clk),
        .test_data(test_data),
        .por_n    (por_n),
        .sel      (sel),
        .load_en  (load_en)
    );

    // ------------------------------------------------------------------------
    // Tester actions
    // ------------------------------------------------------------------------

    // Data changes a quarter period ahead of the rising edge.
    task automatic send_bit(input logic value);
        test_data = value;
        #(PERIOD / 4) test_clk = 1'b1;
        #(PERIOD / 2) test_clk = 1'b0;
        #(PERIOD / 4);
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) send_bit(1'b0);
    endtask

    task automatic send_key(input logic [15:0] key);
        for (int i = 15; i >= 0; i--) send_bit(key[i]);
    endtask

    task automatic send_frame(input logic [1:0] code, input logic load);
        send_bit(1'b1);
        send_bit(code[1]);
        send_bit(code[0]);
        send_bit(load);
    endtask

    task automatic power_on_reset();
        por_n = 1'b0;
        #(PERIOD);
        check_reset("in reset");
        por_n = 1'b1;
        #(PERIOD);
    endtask

    task automatic unlock();
        idle(4);
        send_key(KEY);
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // $isunknown is given a variable because Icarus reads any concatenation
    // handed to it as unknown.
    task automatic check(input string name, input logic [1:0] code, input logic load);
        logic [2:0] outputs;
        outputs = {sel, load_en};
        if ($isunknown(outputs) || outputs !== {code, load}) begin
            failures++;
            $display("FAIL %-28s sel=%b load_en=%b, expected sel=%b load_en=%b",
                     name, sel, load_en, code, load);
        end else begin
            $display("pass %-28s sel=%b load_en=%b", name, sel, load_en);
        end
    endtask

    task automatic check_reset(input string name);
        logic [2:0] outputs;
        outputs = {sel, load_en};
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i])) x_outputs++;
        check(name, 2'd0, 1'b0);
    endtask

    function automatic logic [15:0] reversed(input logic [15:0] value);
        for (int i = 0; i < 16; i++) reversed[i] = value[15 - i];
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The first reset comes after time 0, so the controller sees its edge.
    initial begin
        #(PERIOD);
        power_on_reset();

        // unlock, every channel, load on and off
        check("before the key", 2'd0, 1'b0);
        unlock();
        check("key, no frame yet", 2'd0, 1'b0);
        send_frame(2'd1, 1'b0);
        check("vraw channel", 2'd1, 1'b0);
        idle(3);
        send_frame(2'd2, 1'b0);
        check("vreg channel", 2'd2, 1'b0);
        send_frame(2'd3, 1'b0);
        check("vss channel, back to back", 2'd3, 1'b0);
        idle(1);
        send_frame(2'd1, 1'b1);
        check("vraw channel, load on", 2'd1, 1'b1);
        idle(5);
        check("idle holds the command", 2'd1, 1'b1);
        send_frame(2'd1, 1'b0);
        check("load off again", 2'd1, 1'b0);
        send_frame(2'd0, 1'b0);
        check("every switch open", 2'd0, 1'b0);

        // a slipped frame loses one bit, idle zeros end it and the next frame holds
        send_frame(2'd2, 1'b1);
        send_bit(1'b1);
        send_bit(1'b1);
        send_bit(1'b0);
        idle(4);
        send_frame(2'd3, 1'b1);
        check("frame after a slipped frame", 2'd3, 1'b1);
        send_frame(2'd2, 1'b0);
        check("second frame after the slip", 2'd2, 1'b0);

        // reset in the middle of a frame leaves test mode
        send_frame(2'd1, 1'b1);
        send_bit(1'b1);
        send_bit(1'b0);
        #(PERIOD / 4) por_n = 1'b0;
        #(PERIOD / 4);
        check_reset("reset in the middle");
        #(PERIOD / 2) por_n = 1'b1;
        #(PERIOD);
        idle(4);
        send_frame(2'd1, 1'b1);
        check("frame without the key", 2'd0, 1'b0);
        unlock();
        send_frame(2'd2, 1'b1);
        check("key again after reset", 2'd2, 1'b1);

        // a wrong key is refused
        power_on_reset();
        idle(4);
        send_key(KEY ^ 16'h0010);
        send_frame(2'd1, 1'b1);
        idle(4);
        check("wrong key", 2'd0, 1'b0);
        send_key(KEY);
        send_frame(2'd3, 1'b0);
        check("right key after a wrong one", 2'd3, 1'b0);

        // a key sent before the idle clocks is refused
        power_on_reset();
        send_key(KEY);
        send_frame(2'd1, 1'b1);
        check("key without idle clocks", 2'd0, 1'b0);

        // the key shifted in least significant bit first is refused
        power_on_reset();
        idle(4);
        send_key(reversed(KEY));
        send_frame(2'd1, 1'b1);
        check("key in reverse order", 2'd0, 1'b0);

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
