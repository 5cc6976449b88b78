// ----------------------------------------------------------------------------
// logic_tb.sv -- self-checking sequencer bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD  = 27.778;
    localparam int  WINDOWS = 18;
    localparam int  PAIRS   = 6;
    localparam int  IDLE    = -1;
    localparam int  DISCARD = 12;
    localparam int  KEEP    = 4;
    localparam real INPUT   = 0.01;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST_EN = 1'b0;
    logic [1:0] TEST_SEL = 2'd0;
    real        vin = 0.0;
    real        vout;
    logic       SAMPLE;

    rhitap_model dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Phases that the sequencer presents for the next window
    wire [5:0] steer_g1  = dut.sequencer.steer_g1;
    wire [5:0] steer_g2  = dut.sequencer.steer_g2;
    wire [5:0] steer_g3  = dut.sequencer.steer_g3;
    wire [3:1] dump      = dut.sequencer.dump;
    wire [5:0] read      = dut.sequencer.read;
    wire [5:0] clear     = dut.sequencer.clear;
    wire       last_read = dut.sequencer.last_read;

    wire [33:0] phases      = {steer_g1, steer_g2, steer_g3, dump, read, clear, last_read};
    wire [33:0] reset_state = {18'b0, 3'b111, 6'b0, 6'b111111, 1'b0};

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;

    // Messages carry no equals sign, because every "name = number" line of the
    // bench is read as a figure.
    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Reference window and mode
    // ------------------------------------------------------------------------
    // window is the window the sequencer presents from a falling edge, which
    // the switches enter at the next rising edge. It presents window 17 with
    // every group dumped from the second falling edge after RST_N rises, and
    // window 0 from the third. The test controls are sampled at every falling
    // edge from the first, and a value sampled at edge e becomes the mode of a
    // window 0 presented from edge e + 2 or later.
    int         edges = 0;
    int         window = IDLE;
    logic       groups_idle = 1'b1;
    logic [2:0] mode = '0;
    logic [2:0] heard[2] = '{default: '0};

    always @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            edges       = 0;
            window      = IDLE;
            groups_idle = 1'b1;
            mode        = '0;
            heard       = '{default: '0};
        end else begin
            edges++;
            if (edges == 2) begin
                window      = 17;
                groups_idle = 1'b1;
            end else if (edges >= 3) begin
                window      = (edges - 3) % WINDOWS;
                groups_idle = 1'b0;
                if (window == 0)
                    mode = heard[1];
            end
            heard[1] = heard[0];
            heard[0] = {TEST_EN, TEST_SEL};
        end

    // ------------------------------------------------------------------------
    // Schedule rules
    // ------------------------------------------------------------------------
    // Pair k is at position (n - 3k) mod 18 in window n. Positions 0 to 4
    // integrate, 5 to 7 read and 8 to 17 clear.
    function automatic int position(int pair, int n);
        return (n - 3 * pair + WINDOWS) % WINDOWS;
    endfunction

    function automatic int position_group(int p);
        case (p)
            0, 4:    return 1;
            1, 3:    return 2;
            2:       return 3;
            default: return 0;
        endcase
    endfunction

    function automatic logic [5:0] expected_steer(int group, int n, logic [2:0] m, logic idle);
        logic [5:0] pairs = '0;
        if (idle)
            return pairs;
        for (int k = 0; k < PAIRS; k++) begin
            int p = position(k, n);
            if (position_group(p) != group)
                continue;
            // in test mode only the selected group, and only at its first position
            if (m[2] && (m[1:0] != 2'(group) || p != group - 1))
                continue;
            pairs[k] = 1'b1;
        end
        return pairs;
    endfunction

    // ------------------------------------------------------------------------
    // Checks of one window
    // ------------------------------------------------------------------------
    logic [5:0] charged = '0;

    task automatic check_window();
        logic [5:0] steer[3];
        logic [5:0] expected, reading, clearing;
        int         destinations;

        steer = '{steer_g1, steer_g2, steer_g3};

        if (window == IDLE) begin
            if (phases != reset_state)
                fail($sformatf("phases %b in reset", phases));
            charged = '0;
            return;
        end

        // destinations and overlaps
        for (int g = 0; g < 3; g++) begin
            destinations = $countones(steer[g]) + int'(dump[g + 1]);
            if (destinations != 1)
                fail($sformatf("window %0d, G%0d has %0d destinations", window, g + 1, destinations));
        end
        for (int k = 0; k < PAIRS; k++) begin
            if (int'(steer_g1[k]) + int'(steer_g2[k]) + int'(steer_g3[k]) > 1)
                fail($sformatf("window %0d, C%0d takes two groups", window, k));
            if ((steer_g1[k] | steer_g2[k] | steer_g3[k]) & (read[k] | clear[k]))
                fail($sformatf("window %0d, C%0d steered while read or cleared", window, k));
            if (read[k] & clear[k])
                fail($sformatf("window %0d, C%0d read and cleared", window, k));
        end

        // tap positions of the current mode
        for (int g = 0; g < 3; g++) begin
            expected = expected_steer(g + 1, window, mode, groups_idle);
            if (steer[g] != expected)
                fail($sformatf("window %0d, mode %b, G%0d steers %b, expected %b",
                               window, mode, g + 1, steer[g], expected));
        end

        // read and clear windows
        reading  = '0;
        clearing = '0;
        for (int k = 0; k < PAIRS; k++) begin
            reading[k]  = position(k, window) inside {[5:7]};
            clearing[k] = position(k, window) >= 8;
        end
        if (read != reading)
            fail($sformatf("window %0d, read %b, expected %b", window, read, reading));
        if (clear != clearing)
            fail($sformatf("window %0d, clear %b, expected %b", window, clear, clearing));
        if (last_read != (window % 3 == 1))
            fail($sformatf("window %0d, last_read %b", window, last_read));

        // test mode steers only into a pair that holds VREF
        if (mode[2] && ((steer_g1 | steer_g2 | steer_g3) & charged) != 0)
            fail($sformatf("window %0d, test mode steers into a charged pair", window));
        charged = (charged | steer_g1 | steer_g2 | steer_g3) & ~clear;
    endtask

    // Phases move at the falling edge and are checked at the rising edge
    always @(posedge CLK) check_window();

    // Window of the switches, taken at the rising edge that opens it
    int switch_window = IDLE;

    always @(posedge CLK) switch_window = window;

    // ------------------------------------------------------------------------
    // SAMPLE
    // ------------------------------------------------------------------------
    // SAMPLE rises with the first read window of a pair at the switches, a
    // window 3k+2, and falls at the falling CLK edge of its third, a window
    // 3k+1, once every three windows. The sequencer moves to the next window
    // at that falling edge, so the fall is checked against the switches'
    // window and the rise against the presented one.
    realtime last_rise = 0.0, last_fall = 0.0;
    int      falls = 0;
    int      windows_since_fall = 0;
    int      sample_count = 0;
    real     sample_value;

    always @(posedge SAMPLE) if (RST_N && falls > 0) begin
        last_rise = $realtime;
        if (CLK !== 1'b1 || window % 3 != 2)
            fail($sformatf("SAMPLE rises in window %0d with CLK %b", window, CLK));
        if (last_rise - last_fall < 0.49 * PERIOD || last_rise - last_fall > 0.51 * PERIOD)
            fail($sformatf("SAMPLE low for %0.3f ns", last_rise - last_fall));
    end

    always @(negedge SAMPLE) if (RST_N) begin
        sample_value = vout;
        if (CLK !== 1'b0 || switch_window % 3 != 1)
            fail($sformatf("SAMPLE falls in switch window %0d with CLK %b", switch_window, CLK));
        if (falls > 0 && ($realtime - last_fall < 2.99 * PERIOD || $realtime - last_fall > 3.01 * PERIOD))
            fail($sformatf("SAMPLE falls %0.3f ns after the last fall", $realtime - last_fall));
        last_fall = $realtime;
        falls++;
        sample_count++;
        windows_since_fall = 0;
    end

    // last_read is first presented at the fourth falling edge after release,
    // so SAMPLE first falls within nine windows of it.
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            falls              = 0;
            windows_since_fall = -6;
        end else begin
            windows_since_fall++;
            if (windows_since_fall > 3) begin
                fail($sformatf("no SAMPLE fall in window %0d", window));
                windows_since_fall = 0;
            end
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic wait_window(int target);
        @(negedge CLK) #1;
        while (window != target)
            @(negedge CLK) #1;
    endtask

    task automatic wait_samples(int count);
        int last = sample_count + count;
        wait (sample_count >= last);
    endtask

    // Mean of KEEP samples after the DISCARD that follow a change, each within
    // 0.1% of the first
    task automatic settled_output(string what, output real value);
        real first;
        wait_samples(DISCARD + 1);
        first = sample_value;
        value = first;
        for (int i = 1; i < KEEP; i++) begin
            wait_samples(1);
            if (sample_value > first + 1e-3 * (first < 0 ? -first : first) + 1e-9 ||
                sample_value < first - 1e-3 * (first < 0 ? -first : first) - 1e-9)
                fail($sformatf("%s not settled, %g V after %g V", what, sample_value, first));
            value += sample_value;
        end
        value /= KEEP;
    endtask

    // Differential output from a reversed input, which removes offsets
    task automatic reversed_output(string what, output real value);
        real positive, negative;
        vin = INPUT;
        settled_output(what, positive);
        vin = -INPUT;
        settled_output(what, negative);
        value = (positive - negative) / 2.0;
        vin = INPUT;
    endtask

    function automatic logic near(real value, real target, real tolerance);
        return value > target - tolerance && value < target + tolerance;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real normal, predicted, kept[1:3], tap[4], steady[4], value;
    logic [2:0] sweep[4] = '{3'b101, 3'b110, 3'b111, 3'b000};

    initial begin
        // reset and normal mode
        vin = INPUT;
        #(2.3 * PERIOD) RST_N = 1'b1;
        reversed_output("normal output", normal);

        // one group at a time, and none
        TEST_EN = 1'b1;
        for (int sel = 0; sel < 4; sel++) begin
            TEST_SEL = 2'(sel);
            reversed_output($sformatf("test output of G%0d", sel), tap[sel]);
        end

        // Normal mode sums the test-mode outputs of positions 0 to 4, each
        // diluted by the node capacitance of every group that joins the pair
        // after it. Carry and droop move the sum by under 0.5% at the model's
        // defaults.
        for (int g = 1; g <= 3; g++)
            kept[g] = dut.cap / (dut.cap + dut.cnode[g]);
        predicted = tap[1] * kept[2] * kept[3] * kept[2] * kept[1] + tap[2] * kept[3] * kept[2] * kept[1]
                  + tap[3] * kept[2] * kept[1] + tap[2] * kept[1] + tap[1];

        $display("normal output %0.6f V, test outputs %0.6f %0.6f %0.6f V", normal, tap[1], tap[2], tap[3]);
        $display("tap ratios %0.5f %0.5f, normal over the test-mode sum %0.5f",
                 tap[2] / tap[1], tap[3] / tap[1], normal / predicted);
        if (!(tap[1] > 0.0))
            fail($sformatf("test output of G1 is %g V", tap[1]));
        else begin
            if (!near(tap[2] / tap[1], 2.0, 0.02))
                fail($sformatf("tap ratio 2 is %0.5f", tap[2] / tap[1]));
            if (!near(tap[3] / tap[1], 3.0, 0.03))
                fail($sformatf("tap ratio 3 is %0.5f", tap[3] / tap[1]));
            if (!near(normal / predicted, 1.0, 0.01))
                fail($sformatf("normal output is %0.5f of the test-mode sum", normal / predicted));
            if (!near(tap[0] / tap[1], 0.0, 0.01))
                fail($sformatf("output with no group is %0.5f times G1", tap[0] / tap[1]));
        end

        // steady output of each mode at the positive input
        TEST_EN  = 1'b0;
        TEST_SEL = 2'd0;
        for (int m = 0; m < 4; m++) begin
            {TEST_EN, TEST_SEL} = sweep[m];
            settled_output("sweep reference", steady[m]);
        end

        // every change of the sweep at every phase of the frame
        for (int phase = 0; phase < WINDOWS; phase++)
            for (int m = 0; m < 4; m++) begin
                wait_window(phase);
                #((phase + m) % 2 == 1 ? 1.0 : PERIOD - 3.0);
                {TEST_EN, TEST_SEL} = sweep[m];
                settled_output($sformatf("mode %b from window %0d", sweep[m], phase), value);
                if (!near(value, steady[m], 1e-3 * (steady[m] < 0 ? -steady[m] : steady[m]) + 1e-9))
                    fail($sformatf("mode %b from window %0d gives %g V, expected %g V",
                                   sweep[m], phase, value, steady[m]));
            end

        // reset in the middle of a test-mode window
        {TEST_EN, TEST_SEL} = 3'b111;
        wait_samples(20);
        wait_window(7);
        #9 RST_N = 1'b0;
        #1 if (phases != reset_state)
            fail($sformatf("phases %b just after RST_N falls", phases));
        repeat (4) @(negedge CLK);
        #3 RST_N = 1'b1;
        settled_output("test output of G3 after reset", value);
        if (!near(value, steady[2], 1e-3 * (steady[2] < 0 ? -steady[2] : steady[2]) + 1e-9))
            fail($sformatf("test output of G3 after reset is %g V, expected %g V", value, steady[2]));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
