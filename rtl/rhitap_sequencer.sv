// ----------------------------------------------------------------------------
// rhitap_sequencer.sv -- window counter and next-window phases
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rhitap_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [1:0] TEST_SEL,
    output logic [5:0] steer_g1,
    output logic [5:0] steer_g2,
    output logic [5:0] steer_g3,
    output logic [3:1] dump,
    output logic [5:0] read,
    output logic [5:0] clear,
    output logic       last_read
);

    localparam int WINDOWS = 18;
    localparam int PAIRS   = 6;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       running;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // ------------------------------------------------------------------------
    // Test control synchronisers
    // ------------------------------------------------------------------------
    // Reset by RST_N, not by the synchronised reset, so the controls are
    // already through both flops when window 0 loads the mode.
    logic [2:0] test_meta, test_sync;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            test_meta <= '0;
            test_sync <= '0;
        end else begin
            test_meta <= {TEST_EN, TEST_SEL};
            test_sync <= test_meta;
        end

    // ------------------------------------------------------------------------
    // Window counter
    // ------------------------------------------------------------------------
    // Every flop takes the falling CLK edge, so the counter runs half a
    // window ahead of the switches. Its window n is presented from the middle
    // of window n - 1, and the driver's latches take it in the dump pulse
    // after the rising edge that opens window n.
    //
    // Nine-bit Johnson counter, 18 states. Any run of one to nine consecutive
    // windows is the AND of two of its bits, and only one bit moves per edge,
    // so every phase decoded that way is free of glitches. Reset parks it in
    // window 17, and the first edge after it leaves reset starts window 0.
    logic [8:0]  johnson, johnson_next;
    logic [17:0] term, term_next;

    assign johnson_next = {johnson[7:0], ~johnson[8]};

    always_ff @(negedge CLK or negedge running)
        if (!running) johnson <= 9'b1_0000_0000;
        else          johnson <= johnson_next;

    // term[m] is high for windows m+1 to m+9 (mod 18)
    assign term      = {~johnson, johnson};
    assign term_next = {~johnson_next, johnson_next};

    function automatic logic windows(input logic [17:0] t, input int first, input int count);
        return t[(first + WINDOWS - 1) % WINDOWS] & t[(first + count + WINDOWS / 2 - 1) % WINDOWS];
    endfunction

    // ------------------------------------------------------------------------
    // Next window modulo 3
    // ------------------------------------------------------------------------
    function automatic logic any_window(input logic [17:0] t, input int residue);
        logic hit = 1'b0;
        for (int n = residue; n < WINDOWS; n += 3)
            hit |= windows(t, n, 1);
        return hit;
    endfunction

    logic [2:0] third_next;

    assign third_next = {any_window(term_next, 2), any_window(term_next, 1), any_window(term_next, 0)};

    // ------------------------------------------------------------------------
    // Mode, loaded at window 0
    // ------------------------------------------------------------------------
    // {TEST_EN, TEST_SEL}
    logic [2:0] mode, mode_next;
    logic       frame_start;

    assign frame_start = windows(term_next, 0, 1);
    assign mode_next   = frame_start ? test_sync : mode;

    always_ff @(negedge CLK or negedge running)
        if (!running) mode <= '0;
        else          mode <= mode_next;

    // ------------------------------------------------------------------------
    // Group selects and last read window
    // ------------------------------------------------------------------------
    // One registered select per group drives both its dump (inverted) and the
    // enable of its six steers, so a group is never steered and dumped at once.
    logic [3:1] select, select_next;
    logic       last_read_next;

    logic       test_mode;
    logic [1:0] test_group;

    assign {test_mode, test_group} = mode_next;

    assign select_next[1] = test_mode ? test_group == 2'd1 & third_next[0] : third_next[0] | third_next[1];
    assign select_next[2] = test_mode ? test_group == 2'd2 & third_next[1] : third_next[0] | third_next[1];
    assign select_next[3] = test_mode ? test_group == 2'd3 & third_next[2] : third_next[2];

    // Marks the last window of every read, whatever the mode. The driver makes
    // SAMPLE from it, because in test mode the other phases of the last two
    // read windows can be equal.
    assign last_read_next = third_next[1];

    always_ff @(negedge CLK or negedge running)
        if (!running) begin
            select    <= '0;
            last_read <= 1'b0;
        end else begin
            select    <= select_next;
            last_read <= last_read_next;
        end

    // ------------------------------------------------------------------------
    // Phase decode
    // ------------------------------------------------------------------------
    // Pair k starts at window 3k. G1 takes tap positions 0 and 4. The decodes
    // of G2 and G3 span windows 3k+1 to 3k+3, where their selects pick
    // positions 1 and 3 for G2 and 2 for G3. Each decode moves only at an edge
    // where its select holds or moves the same way.
    assign dump = ~select;

    for (genvar k = 0; k < PAIRS; k++) begin : pair
        assign steer_g1[k] = select[1] & (windows(term, 3 * k, 1) | windows(term, 3 * k + 4, 1));
        assign steer_g2[k] = select[2] & windows(term, 3 * k + 1, 3);
        assign steer_g3[k] = select[3] & windows(term, 3 * k + 1, 3);
        assign read[k]     = running & windows(term, 3 * k + 5, 3);
        assign clear[k]    = ~(running & windows(term, 3 * k, 8));
    end

endmodule
