// ----------------------------------------------------------------------------
// rhitap_sequencer_cosim.sv -- sequencer with vector ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// The Icarus shim of d_cosim passes at most 32 bits a port, so the 34 outputs
// leave in two vectors. The shim maps the first node of the SPICE vector to
// the most significant bit of the first port.
module rhitap_sequencer_cosim (
    input  logic [4:0]  pins_in,
    output logic [17:0] pins_steer,
    output logic [15:0] pins_rest
);

    logic [5:0] steer_g1, steer_g2, steer_g3, read, clear;
    logic [3:1] dump;
    logic       last_read;

    rhitap_sequencer sequencer (
        .CLK      (pins_in[4]),
        .RST_N    (pins_in[3]),
        .TEST_EN  (pins_in[2]),
        .TEST_SEL (pins_in[1:0]),
        .*
    );

    for (genvar k = 0; k < 6; k++) begin : pair
        assign pins_steer[17 - k] = steer_g1[k];
        assign pins_steer[11 - k] = steer_g2[k];
        assign pins_steer[5 - k]  = steer_g3[k];
        assign pins_rest[12 - k]  = read[k];
        assign pins_rest[6 - k]   = clear[k];
    end
    assign pins_rest[15:13] = {dump[1], dump[2], dump[3]};
    assign pins_rest[0]     = last_read;

endmodule
