// ==============================================================================
// sar_cosim.sv : sequencer packed into vectors for d_cosim
// ==============================================================================

// vlnggen reorders scalar ports, so the inputs go in one vector and the
// outputs in two, with a fixed bit map. Its shim reads each output bit with
// a 32-bit shift, so no vector may be wider than 32 bits.
module sar_cosim (
    input  logic [2:0]  din,
    output logic [21:0] drive,
    output logic [10:0] result
);

    sar_sequencer sequencer (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .sample   (drive[0]),
        .comp_clk (drive[1]),
        .dac_p    (drive[11:2]),
        .dac_n    (drive[21:12]),
        .code     (result[9:0]),
        .valid    (result[10])
    );

endmodule
