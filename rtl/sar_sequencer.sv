// ==============================================================================
// sar_sequencer.sv : SAR conversion sequencer, 14 cycles a conversion
// ==============================================================================

module sar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LastCycle   = 4'd13;
    localparam logic [3:0] FirstDecide = 4'd3;
    localparam logic [3:0] LastDecide  = 4'd12;

    logic [3:0] cycle;
    logic       enable;

    // ---------------------------------------------------------------- cycle counter

    // Reset parks the counter in the last cycle, so release is followed by
    // three whole tracking cycles (0, 1, 2) before the sampling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= LastCycle;
        else if (cycle >= LastCycle)
            cycle <= 4'd0;
        else
            cycle <= cycle + 4'd1;
    end

    // ---------------------------------------------------------------- comparator clock

    // enable rises at the edge that starts cycle 3 and falls at the edge that
    // starts cycle 13. It only moves while clk is high, so the gated clock
    // below cannot glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable <= 1'b0;
        else
            enable <= (cycle >= FirstDecide - 4'd1) && (cycle < LastDecide);
    end

    // A plain gate, not the kit's clock-gating cell. The flow's constraints
    // hold its enable input to the high phase of clk with a setup and hold
    // check on the gate itself, timed at the slow and the fast corner.
    assign comp_clk = ~clk & enable;
    assign sample   = ~enable;

    // ---------------------------------------------------------------- successive approximation

    // dac_p holds the decided bits 9..1 of the result, so it doubles as the
    // SAR register. Decision k is taken at the end of cycle 3 + k.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_p <= '0;
            dac_n <= '0;
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;

            for (int bit_index = 0; bit_index < 9; bit_index++) begin
                if (cycle == LastDecide - 4'd1 - 4'(bit_index)) begin
                    dac_p[bit_index] <= cmp;
                    dac_n[bit_index] <= ~cmp;
                end
            end

            if (cycle == LastDecide) begin
                code  <= {dac_p, cmp};
                valid <= 1'b1;
                dac_p <= '0;
                dac_n <= '0;
            end
        end
    end

endmodule
