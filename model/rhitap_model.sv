// ----------------------------------------------------------------------------
// rhitap_model.sv -- real-number model of the Rhitap filter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rhitap_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [1:0] TEST_SEL,
    input  real        vin,      // differential input, V, piecewise constant
    output real        vout,     // differential output at the buffer, V
    output logic       SAMPLE
);

    localparam int GROUPS = 3;
    localparam int PAIRS  = 6;
    localparam int NONE   = -1;

    // ------------------------------------------------------------------------
    // Parameters, typical values
    // ------------------------------------------------------------------------
    // Every voltage is differential. gm is the group's current into one side
    // per volt of half the differential input, so a steered group moves its
    // pair by gm * integral(vin) / (C + cnode). The plusargs (+gm_g1=43.9e-6
    // and so on) set the parameters at time 0. The defaults below are replaced
    // with the lines that the model bench writes to model_defaults.sv in its
    // run folder, after a bench run at tt.

    // Fit of the model bench at tt, written by model/characterise.py
    real cap         = 2.225e-12;   // integration capacitor, a side
    real gap         = 1.79624e-09; // steer gates open, group currents to VREF
    real cbus        = 3.47205e-14; // read bus and buffer input, a side
    real buffer_gain = 0.978118;
    real gm          [1:GROUPS] = '{4.47824e-05, 8.91577e-05, 0.000133449};
    real cnode       [1:GROUPS] = '{1.07035e-13, 1.07605e-13, 1.08009e-13};
    real gout        [1:GROUPS] = '{1.87233e-08, 4.20816e-08, 7.82055e-08};
    real carry       [1:GROUPS] = '{-0.000106118, -0.000184943, -0.000392114};
    real switch_gain [1:GROUPS] = '{1.00197, 1.00194, 1.00204};

    function automatic real plusarg(input string name, input real value);
        real given;
        if ($value$plusargs({name, "=%g"}, given))
            return given;
        return value;
    endfunction

    function automatic void show(input string name, input real value);
        if ($test$plusargs({name, "="}))
            $display("rhitap_model: %s %.9e given", name, value);
        else
            $display("rhitap_model: %s %.9e default", name, value);
    endfunction

    // Every value in use is printed, so the model bench can check that each
    // fitted one was taken from its plusarg.
    initial begin
        cap         = plusarg("cap", cap);
        gap         = plusarg("gap", gap);
        cbus        = plusarg("cbus", cbus);
        buffer_gain = plusarg("buffer_gain", buffer_gain);
        for (int g = 1; g <= GROUPS; g++) begin
            gm[g]          = plusarg($sformatf("gm_g%0d", g), gm[g]);
            cnode[g]       = plusarg($sformatf("cnode_g%0d", g), cnode[g]);
            gout[g]        = plusarg($sformatf("gout_g%0d", g), gout[g]);
            carry[g]       = plusarg($sformatf("carry_g%0d", g), carry[g]);
            switch_gain[g] = plusarg($sformatf("switch_g%0d", g), switch_gain[g]);
        end

        show("cap", cap);
        show("gap", gap);
        show("cbus", cbus);
        show("buffer_gain", buffer_gain);
        for (int g = 1; g <= GROUPS; g++) begin
            show($sformatf("gm_g%0d", g), gm[g]);
            show($sformatf("cnode_g%0d", g), cnode[g]);
            show($sformatf("gout_g%0d", g), gout[g]);
            show($sformatf("carry_g%0d", g), carry[g]);
            show($sformatf("switch_g%0d", g), switch_gain[g]);
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [5:0] steer_g1, steer_g2, steer_g3, read, clear;
    logic [3:1] dump;
    logic       last_read;

    rhitap_sequencer sequencer (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .TEST_EN   (TEST_EN),
        .TEST_SEL  (TEST_SEL),
        .steer_g1  (steer_g1),
        .steer_g2  (steer_g2),
        .steer_g3  (steer_g3),
        .dump      (dump),
        .read      (read),
        .clear     (clear),
        .last_read (last_read)
    );

    // ------------------------------------------------------------------------
    // Phase latches and SAMPLE
    // ------------------------------------------------------------------------
    // The sequencer presents a window's phases from the falling edge before
    // it. The driver's latches carry no reset and are open only during the
    // gap after each rising edge, so the switches take the phases there.
    logic       gap_open = 1'b0;
    logic [5:0] steer_q [1:GROUPS];
    logic [5:0] read_q, clear_q;
    logic       last_read_q, last_read_f;

    always_latch
        if (gap_open) begin
            steer_q[1]  <= steer_g1;
            steer_q[2]  <= steer_g2;
            steer_q[3]  <= steer_g3;
            read_q      <= read;
            clear_q     <= clear;
            last_read_q <= last_read;
        end

    always_latch
        if (!CLK)
            last_read_f <= last_read_q;

    assign SAMPLE = ~(last_read_q & last_read_f);

    // ------------------------------------------------------------------------
    // Charge state
    // ------------------------------------------------------------------------
    // A steered group node and its pair are one node, so only the pair's
    // voltage is kept. A node left by its pair keeps its last voltage for the
    // gap, and the part carry of it is still there when it joins the next.
    real pair_v [PAIRS];
    real node_v [1:GROUPS];
    int  target [1:GROUPS];
    real bus_v;
    int  bus_pair;
    real vin_held;
    real last_time;

    initial begin
        for (int k = 0; k < PAIRS; k++)
            pair_v[k] = 0.0;
        for (int g = 1; g <= GROUPS; g++) begin
            node_v[g] = 0.0;
            target[g] = NONE;
        end
        bus_v     = 0.0;
        bus_pair  = NONE;
        vin_held  = 0.0;
        last_time = 0.0;
        vout      = 0.0;
    end

    // ------------------------------------------------------------------------
    // Integration up to now
    // ------------------------------------------------------------------------
    // Exact for a held input: each steered pair relaxes towards
    // gm * vin / gout with the time constant (C + cnode) / gout.
    // $realtime is read into a variable first, because inside an expression
    // this simulator version truncates it to whole nanoseconds.
    function automatic real seconds();
        real elapsed;
        elapsed = $realtime;
        return elapsed * 1e-9;
    endfunction

    function automatic void advance();
        real now, span, total, decay, rest;
        now  = seconds();
        span = now - last_time;
        if (span > 0.0)
            for (int g = 1; g <= GROUPS; g++)
                if (target[g] != NONE) begin
                    total = cap + cnode[g];
                    if (gout[g] > 0.0) begin
                        decay = $exp(-span * gout[g] / total);
                        rest  = gm[g] * vin_held / gout[g];
                        pair_v[target[g]] = rest + (pair_v[target[g]] - rest) * decay;
                    end else
                        pair_v[target[g]] += gm[g] * vin_held * span / total;
                end
        last_time = now;
    endfunction

    always @(vin) begin
        advance();
        vin_held = vin;
    end

    // ------------------------------------------------------------------------
    // Window edge
    // ------------------------------------------------------------------------
    function automatic int destination(input logic [5:0] steer);
        for (int k = 0; k < PAIRS; k++)
            if (steer[k])
                return k;
        return NONE;
    endfunction

    // Steer, read and clear open at the edge, and each opening steer gate
    // moves its pair by its switch gain. Through the gap every group current
    // goes to VREF with the dumped nodes.
    function automatic void open_switches();
        for (int g = 1; g <= GROUPS; g++) begin
            if (target[g] != NONE) begin
                pair_v[target[g]] *= switch_gain[g];
                node_v[g] = pair_v[target[g]];
            end else
                node_v[g] = 0.0;
            target[g] = NONE;
        end
        bus_pair = NONE;
    endfunction

    // At the end of the gap the latched phases close their gates. A joining
    // node shares its leftover charge with the pair, and a read pair shares
    // its charge with the bus.
    function automatic void close_switches();
        for (int k = 0; k < PAIRS; k++)
            if (clear_q[k])
                pair_v[k] = 0.0;
        for (int g = 1; g <= GROUPS; g++) begin
            target[g] = destination(steer_q[g]);
            if (target[g] != NONE)
                pair_v[target[g]] = (cap * pair_v[target[g]] + cnode[g] * carry[g] * node_v[g])
                                    / (cap + cnode[g]);
            node_v[g] = 0.0;
        end
        bus_pair = destination(read_q);
        if (bus_pair != NONE) begin
            bus_v = (cap * pair_v[bus_pair] + cbus * bus_v) / (cap + cbus);
            pair_v[bus_pair] = bus_v;
        end
        vout = buffer_gain * bus_v;
    endfunction

    always @(posedge CLK) begin
        advance();
        open_switches();
        gap_open = 1'b1;
        #(gap * 1e9);
        gap_open = 1'b0;
        advance();
        close_switches();
    end

endmodule
