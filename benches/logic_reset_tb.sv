// ----------------------------------------------------------------------------
// logic_reset_tb.sv -- reset test of the sequencer in Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 27.778;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       TEST_EN = 1'bx;
    logic [1:0] TEST_SEL = 2'bxx;
    logic [5:0] steer_g1, steer_g2, steer_g3, read, clear;
    logic [3:1] dump;
    logic       last_read;

    rhitap_sequencer dut (.*);

    logic clock_on = 1'b0;

    always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

    wire [33:0] outputs = {steer_g1, steer_g2, steer_g3, dump, read, clear, last_read};

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Every output bit is watched from just after RST_N first falls to the
    // end, at each change and at each rising CLK edge, half a period after
    // the flops move.
    logic [33:0] unknown_seen = '0;
    logic        watching = 1'b0;

    task automatic note_unknowns();
        for (int i = 0; i < 34; i++)
            if ($isunknown(outputs[i]) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                $display("unknown output bit %0d at %0.3f ns: %b", i, $realtime, outputs);
            end
    endtask

    always @(outputs) if (watching) #0.01 note_unknowns();
    always @(posedge CLK) if (watching) note_unknowns();

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // reset with the clock stopped and the test controls unknown
        #5 RST_N = 1'b0;
        #0.1 watching = 1'b1;
        note_unknowns();

        // clock running in reset
        #5 clock_on = 1'b1;
        repeat (3) @(negedge CLK);

        // release in the middle of a window, then normal mode over three frames
        TEST_EN  = 1'b0;
        TEST_SEL = 2'd0;
        #7 RST_N = 1'b1;
        repeat (60) @(negedge CLK);

        // each group in test mode
        for (int sel = 1; sel < 4; sel++) begin
            #3 {TEST_EN, TEST_SEL} = {1'b1, 2'(sel)};
            repeat (40) @(negedge CLK);
        end

        // reset in the middle of a test-mode window, released close to an edge
        #11 RST_N = 1'b0;
        repeat (4) @(negedge CLK);
        #(PERIOD - 0.05) RST_N = 1'b1;
        repeat (60) @(negedge CLK);

        // reset with the clock stopped high
        @(posedge CLK);
        #2 clock_on = 1'b0;
        #20 RST_N = 1'b0;
        #20 RST_N = 1'b1;
        #20 clock_on = 1'b1;
        repeat (40) @(negedge CLK);

        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
