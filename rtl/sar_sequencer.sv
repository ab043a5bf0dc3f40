// ==============================================================================
// sar_sequencer.sv : SAR conversion sequencer, 11 decisions in 14 cycles
// ==============================================================================

module sar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic       comp_clk,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LastCycle   = 4'd13;
    localparam logic [3:0] FirstDecide = 4'd3;
    localparam logic [3:0] LastDecide  = 4'd13;

    logic [3:0] cycle;
    logic       enable;

    // ---------------------------------------------------------------- cycle counter

    // Reset parks the counter in the first tracking cycle. Parked in cycle 13
    // instead, the first edge after release would capture decision 10 and
    // load a code that no conversion made.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 4'd0;
        else if (cycle >= LastCycle)
            cycle <= 4'd0;
        else
            cycle <= cycle + 4'd1;
    end

    // ---------------------------------------------------------------- comparator clock

    // enable rises at the edge that starts cycle 3 and falls at the edge that
    // starts cycle 0. It only moves while clk is high, so the gated clock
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

    // Decision k is taken at the end of cycle 3 + k. Decisions 0 to 9 each
    // switch group 9 - k on the side whose plate was higher, so dac_p also
    // holds the decisions for the code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_p <= '0;
            dac_n <= '0;
        end else begin
            for (int group = 0; group < 10; group++) begin
                if (cycle == LastDecide - 4'd1 - 4'(group)) begin
                    dac_p[group] <= cmp;
                    dac_n[group] <= ~cmp;
                end
            end

            if (cycle == LastDecide) begin
                dac_p <= '0;
                dac_n <= '0;
            end
        end
    end

    // ---------------------------------------------------------------- code

    // Group weights 240 128 64 32 16 16 8 4 2 1 in units of two LSB. The sum
    // never exceeds 511, and decision 10 is the LSB with no carry.
    logic [8:0] weighted;

    assign weighted = (dac_p[9] ? 9'd240 : 9'd0) + (dac_p[8] ? 9'd128 : 9'd0)
                    + (dac_p[7] ? 9'd64  : 9'd0) + (dac_p[6] ? 9'd32  : 9'd0)
                    + (dac_p[5] ? 9'd16  : 9'd0) + (dac_p[4] ? 9'd16  : 9'd0)
                    + {5'd0, dac_p[3:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= (cycle == LastDecide);
            if (cycle == LastDecide)
                code <= {weighted, cmp};
        end
    end

endmodule
