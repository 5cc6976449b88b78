// ----------------------------------------------------------------------------
// rhitap_sequencer_tb.sv -- self-checking testbench of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rhitap_sequencer_tb;

    localparam real PERIOD = 27.778;
    localparam int  IDLE   = -1;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       TEST_EN = 1'bx;
    logic [1:0] TEST_SEL = 2'bxx;
    logic [5:0] steer_g1, steer_g2, steer_g3, read, clear;
    logic [3:1] dump;
    logic       last_read;

    rhitap_sequencer dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    wire [33:0] outputs = {steer_g1, steer_g2, steer_g3, dump, read, clear, last_read};

    // ------------------------------------------------------------------------
    // Schedule of windows 0 to 5
    // ------------------------------------------------------------------------
    // Pair and tap position of each group, the pair read and last_read. Windows
    // 6 to 11 add 2 to every pair, windows 12 to 17 add 4, modulo 6.
    int table_pair[3][6]     = '{'{0, 5, IDLE, 1, 0, IDLE},
                                 '{5, 0, IDLE, 0, 1, IDLE},
                                 '{IDLE, IDLE, 0, IDLE, IDLE, 1}};
    int table_position[3][6] = '{'{0, 4, IDLE, 0, 4, IDLE},
                                 '{3, 1, IDLE, 3, 1, IDLE},
                                 '{IDLE, IDLE, 2, IDLE, IDLE, 2}};
    int table_read[6]        = '{4, 4, 5, 5, 5, 0};
    int table_last_read[6]   = '{0, 1, 0, 0, 1, 0};

    function automatic int rotate(int pair, int window);
        return pair == IDLE ? IDLE : (pair + 2 * (window / 6)) % 6;
    endfunction

    // ------------------------------------------------------------------------
    // Reference model, advanced at each falling edge
    // ------------------------------------------------------------------------
    // window is the window the sequencer presents. Window 0 begins at the
    // third falling edge after RST_N rises, and the window before it is 17
    // with every group dumped. Test controls are sampled from the first
    // falling edge after RST_N rises, and a value takes effect at the first
    // window 0 that opens two or more edges after it was sampled.
    int         edges = 0;
    int         window = IDLE;
    logic       groups_idle = 1'b1;
    logic [2:0] mode = '0, heard_1 = '0, heard_2 = '0;

    always @(negedge RST_N) begin
        edges = 0;
        window = IDLE;
        groups_idle = 1'b1;
        {mode, heard_1, heard_2} = '0;
    end

    always @(negedge CLK) if (RST_N) begin
        edges++;
        if (edges == 2) begin
            window = 17;
            groups_idle = 1'b1;
        end else if (edges >= 3) begin
            window = (edges - 3) % 18;
            groups_idle = 1'b0;
            if (window == 0)
                mode = heard_2;
        end
        heard_2 = heard_1;
        heard_1 = {TEST_EN, TEST_SEL};
    end

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns, window %0d, mode %b: %s", $time, window, mode, what);
    endtask

    // ------------------------------------------------------------------------
    // Checks of one window
    // ------------------------------------------------------------------------
    logic [5:0] charged = '0;

    task automatic check_window();
        logic [5:0] steer[3];
        int         expect_pair[3];
        int         column, pair, cleared;

        steer = '{steer_g1, steer_g2, steer_g3};

        if ($isunknown(outputs)) begin
            fail($sformatf("unknown output %b", outputs));
            return;
        end

        // rules that hold in every mode
        for (int g = 0; g < 3; g++)
            if ($countones(steer[g]) + dump[g + 1] != 1)
                fail($sformatf("group %0d has %0d destinations", g + 1, $countones(steer[g]) + dump[g + 1]));
        for (int k = 0; k < 6; k++) begin
            if (steer_g1[k] + steer_g2[k] + steer_g3[k] > 1)
                fail($sformatf("pair %0d takes two groups", k));
            if ((steer_g1[k] | steer_g2[k] | steer_g3[k]) & (read[k] | clear[k]))
                fail($sformatf("pair %0d steered while read or cleared", k));
            if (read[k] & clear[k])
                fail($sformatf("pair %0d read and cleared", k));
        end

        // reset state
        if (window == IDLE) begin
            if (outputs !== {18'b0, 3'b111, 6'b0, 6'b111111, 1'b0})
                fail($sformatf("reset state wrong: %b", outputs));
            charged = '0;
            return;
        end

        // schedule of the current mode
        column = window % 6;
        for (int g = 0; g < 3; g++) begin
            pair = rotate(table_pair[g][column], window);
            if (groups_idle || (mode[2] && !(mode[1:0] == g + 1 && table_position[g][column] == g)))
                pair = IDLE;
            expect_pair[g] = pair;
            if (steer[g] !== (pair == IDLE ? 6'b0 : 6'b1 << pair))
                fail($sformatf("G%0d steers %b, expected pair %0d", g + 1, steer[g], pair));
        end
        if (read !== 6'b1 << rotate(table_read[column], window))
            fail($sformatf("read %b, expected pair %0d", read, rotate(table_read[column], window)));
        for (int k = 0; k < 6; k++) begin
            cleared = (window - 3 * k + 18) % 18 >= 8;
            if (clear[k] !== cleared)
                fail($sformatf("clear of pair %0d is %b", k, clear[k]));
        end
        if (last_read !== table_last_read[column])
            fail($sformatf("last_read is %b", last_read));

        // in test mode a group is steered only into a pair that holds VREF
        for (int g = 0; g < 3; g++)
            if (expect_pair[g] != IDLE && mode[2] && charged[expect_pair[g]])
                fail($sformatf("test mode steers G%0d into charged pair %0d", g + 1, expect_pair[g]));
        charged = (charged | steer_g1 | steer_g2 | steer_g3) & ~clear;
    endtask

    // Phases move at the falling edge and are checked at the rising edge
    always @(posedge CLK) check_window();

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic wait_windows(int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic wait_window(int target);
        @(negedge CLK) #1;
        while (window != target)
            @(negedge CLK) #1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // reset with unknown test controls
        #0.5 RST_N = 1'b0;
        wait_windows(3);
        TEST_EN = 1'b0;
        TEST_SEL = 2'b00;
        #5 RST_N = 1'b1;
        wait_windows(40);

        // normal schedule over three frames
        wait_windows(54);

        // each group alone in test mode
        for (int sel = 0; sel < 4; sel++) begin
            #7 {TEST_EN, TEST_SEL} = {1'b1, 2'(sel)};
            wait_windows(40);
        end

        // select, then mode, changed in every window of the frame
        for (int pass = 0; pass < 2; pass++)
            for (int phase = 0; phase < 18; phase++) begin
                wait_window(phase);
                #(phase % 2 ? 2.0 : PERIOD - 3.0);
                if (pass == 0)
                    TEST_SEL = TEST_SEL % 3 + 1;
                else
                    TEST_EN = ~TEST_EN;
                wait_windows(22);
            end

        // reset in the middle of a test-mode window
        TEST_EN = 1'b1;
        TEST_SEL = 2'd3;
        wait_windows(40);
        wait_window(7);
        #9 RST_N = 1'b0;
        #1 if (outputs !== {18'b0, 3'b111, 6'b0, 6'b111111, 1'b0})
            fail("reset is not asynchronous");
        wait_windows(4);
        #3 RST_N = 1'b1;
        wait_windows(60);

        $display("failures = %0d", failures);
        if (failures)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
