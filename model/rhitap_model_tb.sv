// ----------------------------------------------------------------------------
// rhitap_model_tb.sv -- tone records of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module rhitap_model_tb;

    localparam real PERIOD = 1e3 / 36.0;
    localparam int  STEPS  = 128;
    localparam real PI     = 3.14159265358979323846;

    // SAMPLE falls after reset that read incomplete pairs, and those after a
    // change of tone that hold both tones or the read bus's memory of the old
    localparam int  FIRST   = 12;
    localparam int  BETWEEN = 6;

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

    rhitap_model model (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Tone list
    // ------------------------------------------------------------------------
    // One tone a line: frequency in Hz, peak differential amplitude in V and
    // the number of samples to record.
    localparam int MOST = 1024;

    real frequency [MOST];
    real amplitude [MOST];
    int  count     [MOST];
    int  tones;
    int  output_file;

    initial begin
        string tone_name, output_name;
        int    tone_file, fields;
        if (!$value$plusargs("tones=%s", tone_name) || !$value$plusargs("out=%s", output_name)) begin
            $display("error: +tones=FILE and +out=FILE are needed");
            $fatal(1);
        end
        tone_file = $fopen(tone_name, "r");
        if (tone_file == 0) begin
            $display("error: can't read %s", tone_name);
            $fatal(1);
        end
        tones = 0;
        while (!$feof(tone_file) && tones < MOST) begin
            fields = $fscanf(tone_file, "%g %g %d\n", frequency[tones], amplitude[tones], count[tones]);
            if (fields == 3)
                tones++;
            else if (fields > 0) begin
                $display("error: %s: line %0d is not three numbers", tone_name, tones + 1);
                $fatal(1);
            end else
                break;
        end
        $fclose(tone_file);
        if (tones == 0) begin
            $display("error: %s holds no tone", tone_name);
            $fatal(1);
        end
        output_file = $fopen(output_name, "w");
        if (output_file == 0) begin
            $display("error: can't write %s", output_name);
            $fatal(1);
        end
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // Released with a rising edge, half a period from the sequencer's edges,
    // as the whole-circuit benches release it
    initial begin
        #(2.5 * PERIOD);
        RST_N = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Input, the exact mean of the tone over each step
    // ------------------------------------------------------------------------
    int  tone = 0;
    real origin = 0.0;

    always #(PERIOD / STEPS) begin
        real start, stop, omega;
        start = ($realtime - origin) * 1e-9;
        stop  = start + PERIOD / STEPS * 1e-9;
        omega = 2 * PI * frequency[tone];
        vin   = amplitude[tone] * ($cos(omega * start) - $cos(omega * stop)) / (omega * (stop - start));
    end

    // ------------------------------------------------------------------------
    // Samples at the fall of SAMPLE
    // ------------------------------------------------------------------------
    int falls = 0;
    int taken = 0;

    always @(negedge SAMPLE) if (RST_N) begin
        falls++;
        if (falls > FIRST + BETWEEN) begin
            $fwrite(output_file, "%0d %0d %.6f %.12e\n", tone, taken, $realtime, vout);
            taken++;
            if (taken == count[tone]) begin
                tone++;
                taken = 0;
                falls = FIRST;
                origin = $realtime;
                if (tone == tones) begin
                    $fclose(output_file);
                    $finish;
                end
            end
        end
    end

endmodule
