// ==============================================================================
// sequencer_reset.sv : reset of the sequencer from unknown states
// ==============================================================================

`timescale 1ps / 1fs

module sequencer_reset;

    localparam realtime Half       = 7142.856;
    localparam realtime Period     = 2.0 * Half;
    localparam realtime Conversion = 14.0 * Period;
    localparam realtime Tick       = 1.0;               // ps, "just after" or "just before"
    localparam realtime CmpDelay   = 1000.0;
    localparam int      Cases      = 8;
    localparam int      Bits       = 33;                // output bits of one sequencer
    localparam int      Followed   = 3;                 // conversions checked after a release
    localparam int      ShowMax    = 10;

    // Release instants after a rising edge: at it, just after it, early and
    // late in the high phase, just before and at the falling edge, in the low
    // phase and just before the next rising edge
    function automatic realtime release_after(input int index);
        case (index % Cases)
            0:       return 0.0;
            1:       return Tick;
            2:       return 0.05 * Period;
            3:       return 0.25 * Period;
            4:       return Half - Tick;
            5:       return Half;
            6:       return 0.75 * Period;
            default: return Period - Tick;
        endcase
    endfunction

    logic clk = 1'b0;

    always #Half clk = ~clk;

    // ------------------------------------------------------------------ devices

    // Every case runs its own sequencer, so each starts from unknown
    // flip-flops and sees its own reset.
    logic       rst_n    [Cases];
    logic       cmp      [Cases];
    wire        sample   [Cases];
    wire        comp_clk [Cases];
    wire  [9:0] dac_p    [Cases];
    wire  [9:0] dac_n    [Cases];
    wire  [9:0] code     [Cases];
    wire        valid    [Cases];
    bit         armed    [Cases];
    bit         done     [Cases];

    int unknown_outputs = 0;
    int checked         = 0;

    // Icarus 13 gives wrong answers for $isunknown of a concatenation, so
    // each bit is tested on its own.
    task automatic check(input int index, input string where);
        logic [Bits - 1:0] outputs;
        int                unknown;
        outputs = {sample[index], comp_clk[index], dac_p[index], dac_n[index], code[index], valid[index]};
        unknown = 0;
        for (int k = 0; k < Bits; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown++;
        checked += Bits;
        if (unknown > 0) begin
            if (unknown_outputs < ShowMax)
                $display("UNKNOWN case %0d at %t (%s): sample %b comp_clk %b dac_p %b dac_n %b code %b valid %b",
                         index, $realtime, where, sample[index], comp_clk[index], dac_p[index],
                         dac_n[index], code[index], valid[index]);
            unknown_outputs += unknown;
        end
    endtask

    for (genvar index = 0; index < Cases; index++) begin : run

        sar_sequencer dut (
            .clk      (clk),
            .rst_n    (rst_n[index]),
            .cmp      (cmp[index]),
            .sample   (sample[index]),
            .comp_clk (comp_clk[index]),
            .dac_p    (dac_p[index]),
            .dac_n    (dac_n[index]),
            .code     (code[index]),
            .valid    (valid[index])
        );

        // ---------------------------------------------------------- comparator

        integer seed = 7 + index;

        initial cmp[index] = 1'b0;

        always @(posedge comp_clk[index])
            cmp[index] <= #(CmpDelay) $dist_uniform(seed, 0, 1);

        // ---------------------------------------------------------- checks

        always @(clk) begin
            #(0.25 * Period);
            if (armed[index])
                check(index, "mid-phase");
        end

        always @(sample[index] or comp_clk[index] or dac_p[index] or dac_n[index]
                 or code[index] or valid[index])
            if (armed[index])
                check(index, "on change");

        // ---------------------------------------------------------- schedule

        // Half of the cases hold reset from the start, the others assert it
        // after a few unknown cycles. Each is released at its own phase, then
        // reset again in the middle of a conversion and released at another.
        initial begin

            rst_n[index] = (index < Cases / 2) ? 1'b0 : 1'b1;
            armed[index] = 1'b0;
            if (index >= Cases / 2) begin
                #(1.3 * Period + index * 0.1 * Period);
                rst_n[index] = 1'b0;
            end
            #(Tick);
            armed[index] = 1'b1;
            check(index, "under reset");

            repeat (3) @(posedge clk);
            #(release_after(index));
            rst_n[index] = 1'b1;
            #(Followed * Conversion);

            @(negedge sample[index]);
            #((2 + index % 4) * Period + 0.3 * Period);
            rst_n[index] = 1'b0;
            #(Tick);
            check(index, "under reset");

            repeat (1 + index % 3) @(posedge clk);
            #(release_after(index + 5));
            rst_n[index] = 1'b1;
            #(Followed * Conversion);
            done[index] = 1'b1;
        end
    end

    // ------------------------------------------------------------------ end

    initial begin
        #(12.0 * Period + 2.0 * Followed * Conversion + 2.0 * Conversion);
        foreach (done[index])
            if (!done[index])
                $fatal(1, "sequencer_reset: case %0d did not finish its schedule", index);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
