// ==============================================================================
// sequencer_bench.sv : self-checking bench of the sequencer in the model
// ==============================================================================

`timescale 1ps / 1fs

module sequencer_bench;

    localparam realtime Half        = 7142.856;
    localparam realtime Period      = 2.0 * Half;
    localparam realtime Conversion  = 14.0 * Period;
    localparam realtime Grid        = Period / 2.0;
    localparam real     Lsb         = 1.0 / 1024.0;
    localparam real     Tie         = 1.0e-9;            // V, either code is right this close to a threshold
    localparam real     CommonMode  = 0.75;
    localparam real     Overrange   = 0.56;              // V, ramp ends
    localparam int      RampLength  = 400;               // conversions each way
    localparam int      RandomCount = 420;
    localparam int      ShowMax     = 10;

    // ------------------------------------------------------------------ device

    real        inp = CommonMode;
    real        inn = CommonMode;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code;
    logic       valid;

    mikrosar_model dut (.*);

    wire       sample   = dut.sample;
    wire       comp_clk = dut.comp_clk;
    wire [8:0] dac_p    = dut.dac_p;
    wire [8:0] dac_n    = dut.dac_n;
    wire       cmp      = dut.cmp;

    // ------------------------------------------------------------------ bookkeeping

    int failures  = 0;
    int checked   = 0;
    int converted = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= ShowMax)
            $display("FAIL at %t: %s", $realtime, message);
    endtask

    // Thresholds sit at whole LSB, code 512 starts just above zero input
    function automatic int ideal_code(input real level);
        real position;
        position = $floor(level / Lsb) + 512.0;
        if (position < 0.0) position = 0.0;
        if (position > 1023.0) position = 1023.0;
        return $rtoi(position);
    endfunction

    function automatic bit near_tie(input real level);
        real distance;
        distance = level - $floor(level / Lsb + 0.5) * Lsb;
        return distance < Tie && distance > -Tie;
    endfunction

    // ------------------------------------------------------------------ stimulus

    typedef enum int {RampUp, RampDown, Random} phase_t;

    phase_t  phase = RampUp;
    realtime phase_start = 0.0;
    real     random_level = 0.0;
    int      seed = 20261;

    function automatic real stimulus(input realtime now);
        real share;
        share = (now - phase_start) / (RampLength * Conversion);
        if (share > 1.0) share = 1.0;
        case (phase)
            RampUp:   return -Overrange + 2.0 * Overrange * share;
            RampDown: return  Overrange - 2.0 * Overrange * share;
            default:  return random_level;
        endcase
    endfunction

    task automatic drive(input real value);
        inp = CommonMode + 0.5 * value;
        inn = CommonMode - 0.5 * value;
    endtask

    // Grid points sit a quarter period off the clock edges
    initial begin
        #(0.25 * Period);
        forever begin
            drive(stimulus($realtime));
            #(Grid);
        end
    end

    // A new random level is set a period after each sampling instant, in hold
    always @(negedge sample) begin
        if (phase == Random) begin
            #(Period);
            random_level = (real'($dist_uniform(seed, -574, 573)) + 0.05
                            + 0.9 * real'($dist_uniform(seed, 0, 999)) / 999.0) * Lsb;
            drive(random_level);
        end
    end

    // ------------------------------------------------------------------ clock

    always #Half clk = ~clk;

    // ------------------------------------------------------------------ expected codes

    real expected [$];

    always @(negedge sample) begin
        if (rst_n)
            expected.push_back(stimulus($realtime));
    end

    always @(negedge clk) begin
        real level;
        int  want;
        if (rst_n && valid === 1'b1) begin
            converted++;
            if (expected.size() == 0) begin
                fail("valid without a sampled input");
            end else begin
                level = expected.pop_front();
                want  = ideal_code(level);
                checked++;
                if ((^code) === 1'bx)
                    fail("unknown code");
                else if (code != want && !(near_tie(level) && code == want - 1))
                    fail($sformatf("code %0d for %.6f V, expected %0d", code, level, want));
            end
        end
    end

    // ------------------------------------------------------------------ cycle

    // The bench keeps its own cycle count: reset parks it in cycle 13, and
    // every rising edge outside reset moves it on.
    int         cycle = 13;
    int         since_valid = 0;
    int         pulses = 0;
    bit         pulsed = 1'b0;
    logic       decided;
    logic [8:0] old_p;
    logic [8:0] old_n;

    always @(posedge comp_clk) begin
        if (rst_n) begin
            if (cycle < 3 || cycle > 12)
                fail($sformatf("comparator clocked in cycle %0d", cycle));
            if (pulsed)
                fail("two comparator clocks in one cycle");
            pulsed = 1'b1;
            pulses++;
        end
    end

    always @(posedge clk) begin
        int         previous;
        logic [8:0] bit_mask;
        logic [8:0] want_p;
        logic [8:0] want_n;

        if (rst_n) begin
            decided  = cmp;
            old_p    = dac_p;
            old_n    = dac_n;
            previous = cycle;
            cycle    = (cycle == 13) ? 0 : cycle + 1;

            if ((previous >= 3 && previous <= 12) != pulsed)
                fail($sformatf("comparator clock %0s in cycle %0d", pulsed ? "given" : "missing", previous));
            pulsed = 1'b0;

            // reset asserted at this edge takes over the checks
            #1;
            // Icarus 13 gives wrong answers for $isunknown of a concatenation
            if (rst_n === 1'b1 && (^{sample, comp_clk, dac_p, dac_n, valid, decided}) === 1'bx) begin
                fail("unknown sequencer signal");
            end else if (rst_n === 1'b1) begin
                // exactly one plate step per decision, on the side that was higher
                want_p = old_p;
                want_n = old_n;
                if (previous >= 3 && previous <= 11) begin
                    bit_mask = 9'b1 << (11 - previous);
                    if (decided)
                        want_p = old_p | bit_mask;
                    else
                        want_n = old_n | bit_mask;
                    if ((old_p | old_n) & bit_mask)
                        fail($sformatf("plate %0d was already switched", 11 - previous));
                end else if (previous == 12) begin
                    want_p = '0;
                    want_n = '0;
                end
                if (dac_p !== want_p || dac_n !== want_n)
                    fail($sformatf("plates p %b n %b after cycle %0d with cmp %b, expected p %b n %b",
                                   dac_p, dac_n, previous, decided, want_p, want_n));

                if (sample !== (cycle >= 13 || cycle <= 2))
                    fail($sformatf("sample %b in cycle %0d", sample, cycle));

                // valid once every 14 cycles, with the code of the decisions
                since_valid++;
                if (valid !== (cycle == 13))
                    fail($sformatf("valid %b in cycle %0d", valid, cycle));
                if (valid === 1'b1) begin
                    if (since_valid != 14)
                        fail($sformatf("valid after %0d cycles", since_valid));
                    if (pulses != 10)
                        fail($sformatf("%0d comparator clocks in a conversion", pulses));
                    if (code !== {old_p, decided})
                        fail($sformatf("code %b, decisions %b", code, {old_p, decided}));
                    since_valid = 0;
                    pulses      = 0;
                end
            end
        end
    end

    // ------------------------------------------------------------------ reset

    task automatic check_reset();
        if (sample !== 1'b1 || comp_clk !== 1'b0 || dac_p !== '0 || dac_n !== '0 || valid !== 1'b0)
            fail($sformatf("under reset: sample %b comp_clk %b dac_p %b dac_n %b valid %b",
                           sample, comp_clk, dac_p, dac_n, valid));
    endtask

    // Reset drops the conversion in flight, and the count starts again at
    // cycle 13. It is released in a low phase.
    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        #1;
        check_reset();
        expected.delete();
        cycle       = 13;
        since_valid = 0;
        pulses      = 0;
        pulsed      = 1'b0;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check_reset();
            @(negedge clk);
            #1;
            check_reset();
        end
        #(0.25 * Half);
        check_reset();
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------ sequence

    initial begin
        #(2.0 * Period + 0.25 * Half);
        rst_n = 1'b1;

        wait (converted == RampLength);
        phase_start = $realtime;
        phase = RampDown;

        wait (converted == 2 * RampLength);
        phase = Random;

        // during the decisions
        wait (converted == 2 * RampLength + 40);
        @(negedge sample);
        #(5.3 * Period);
        reset_for(2);

        // at a rising edge, as valid rises
        wait (converted == 2 * RampLength + 120);
        @(posedge valid);
        reset_for(3);

        // during tracking, just after a rising edge
        wait (converted == 2 * RampLength + 250);
        @(posedge valid);
        @(posedge clk);
        #(0.05 * Period);
        reset_for(1);

        wait (converted == 2 * RampLength + RandomCount);
        @(posedge clk);
        #(Half);

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

    initial begin
        #((2 * RampLength + RandomCount + 20) * Conversion);
        $fatal(1, "sequencer_bench: %0d conversions after the time allowed", converted);
    end

endmodule
