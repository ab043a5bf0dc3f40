// ==============================================================================
// sar_cosim.sv : sequencer packed into vectors for d_cosim
// ==============================================================================

// vlnggen reorders scalar ports, so every input goes in one vector and every
// output in another, with a fixed bit map.
module sar_cosim (
    input  logic [2:0]  din,
    output logic [30:0] dout
);

    sar_sequencer sequencer (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .sample   (dout[0]),
        .comp_clk (dout[1]),
        .dac_p    (dout[10:2]),
        .dac_n    (dout[19:11]),
        .code     (dout[29:20]),
        .valid    (dout[30])
    );

endmodule
