// ==============================================================================
// testmode.sv : serial unlock and command decoder for test mode
// ==============================================================================

// Command frame, sent after the unlock key, first bit first:
//
//   | Bit | Value   | Function                                   |
//   |-----|---------|--------------------------------------------|
//   | 0   | 1       | start bit                                  |
//   | 1   | sel[1]  | probe channel, upper bit                   |
//   | 2   | sel[0]  | probe channel, lower bit                   |
//   | 3   | load_en | 3 uA test load on vreg                     |
//
//   | sel | Probe channel        |
//   |-----|----------------------|
//   | 0   | every switch open    |
//   | 1   | vraw                 |
//   | 2   | vreg                 |
//   | 3   | vss (probe offset)   |
//
// The key is shifted in most significant bit first.

module testmode (
    input  logic       test_clk,
    input  logic       test_data,
    input  logic       por_n,
    output logic [1:0] sel,
    output logic       load_en
);

    localparam logic [15:0] UNLOCK_KEY  = 16'hA5C3;
    localparam int          SYNC_CLOCKS = 2;
    localparam int          IDLE_CLOCKS = 4;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [SYNC_CLOCKS-1:0] reset_sync;
    logic                   reset_n;

    always_ff @(posedge test_clk or negedge por_n)
        if (!por_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[SYNC_CLOCKS-2:0], 1'b1};

    assign reset_n = reset_sync[SYNC_CLOCKS-1];

    // ------------------------------------------------------------------------
    // Idle clocks before the key
    // ------------------------------------------------------------------------

    // The idle clocks are counted from the release of por_n, so the two
    // that the synchroniser takes are part of them.
    logic [1:0] idle_count;
    logic       armed;

    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n) begin
            idle_count <= '0;
            armed      <= 1'b0;
        end else if (!armed) begin
            idle_count <= test_data ? 2'd0 : idle_count + 2'd1;
            armed      <= !test_data && (idle_count == 2'(IDLE_CLOCKS - SYNC_CLOCKS - 1));
        end

    // ------------------------------------------------------------------------
    // Unlock shift register
    // ------------------------------------------------------------------------

    logic [15:0] key_shift;
    logic        unlocked;

    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n) begin
            key_shift <= '0;
            unlocked  <= 1'b0;
        end else if (armed && !unlocked) begin
            key_shift <= {key_shift[14:0], test_data};
            unlocked  <= ({key_shift[14:0], test_data} == UNLOCK_KEY);
        end

    // ------------------------------------------------------------------------
    // Command frames
    // ------------------------------------------------------------------------

    // bits_left counts the data bits still due in the current frame, so 0
    // means the decoder is waiting for a start bit among idle zeros
    logic [1:0] bits_left;
    logic [1:0] frame;

    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n) begin
            bits_left <= '0;
            frame     <= '0;
            sel       <= '0;
            load_en   <= 1'b0;
        end else if (unlocked) begin
            if (bits_left == 2'd0) begin
                if (test_data) bits_left <= 2'd3;
            end else begin
                bits_left <= bits_left - 2'd1;
                if (bits_left == 2'd1) {sel, load_en} <= {frame, test_data};
                else                   frame <= {frame[0], test_data};
            end
        end

endmodule
