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
    localparam real     TieLsb      = Tie / Lsb;
    localparam real     CommonMode  = 0.75;
    localparam real     Overrange   = 0.56;              // V, ramp ends
    localparam int      RampLength  = 400;               // conversions each way
    localparam int      RandomCount = 420;
    localparam int      MinForced   = 10;                // wrong decisions each of 0 to 4 must see
    localparam real     MissResidue = 8.0;               // LSB, furthest the decision 5 miss may sit
    localparam int      Seeded      = -1;                // plan of a conversion with no edge case
    localparam int      ShowMax     = 10;

    // units of each decision's group, decision 0 first
    const int  Weight [10] = '{240, 128, 64, 32, 16, 16, 8, 4, 2, 1};

    // LSB from its threshold within which a wrong decision is corrected
    const real Window [5] = '{31.5, 15.5, 15.5, 15.5, 15.5};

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
    wire [9:0] dac_p    = dut.dac_p;
    wire [9:0] dac_n    = dut.dac_n;
    wire       cmp      = dut.cmp;

    // ------------------------------------------------------------------ bookkeeping

    int failures        = 0;
    int checked         = 0;
    int converted       = 0;
    int expected_misses = 0;
    int edges_checked   = 0;
    int forced [5]      = '{0, 0, 0, 0, 0};

    // The bench keeps its own cycle count: reset parks it in cycle 0, and
    // every rising edge outside reset moves it on.
    int         cycle       = 0;
    int         since_valid = 0;
    int         pulses      = 0;
    bit         pulsed      = 1'b0;
    logic       decided;
    logic [9:0] old_p;
    logic [9:0] old_n;
    logic       decisions [11];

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

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------ edge cases

    // Each edge case is one conversion with one decision forced wrong: every
    // threshold of decisions 0 to 4 at both ends of its window and once
    // inside it, and one decision 5 miss that must give a wrong code.
    real edge_level    [$];                              // LSB
    int  edge_decision [$];
    int  edge_seed = 4177;

    task automatic add_edges(input int first, input int last);
        real threshold;
        real interior;
        int  span;
        for (int decision = first; decision <= last; decision++) begin
            span = $rtoi(Window[decision] - 0.5);
            for (int signs = 0; signs < (1 << decision); signs++) begin
                threshold = 0.0;
                for (int k = 0; k < decision; k++)
                    threshold += signs[k] ? Weight[k] : -Weight[k];
                interior = real'($dist_uniform(edge_seed, -span, span - 1)) + 0.05
                         + 0.9 * real'($dist_uniform(edge_seed, 0, 999)) / 999.0;
                edge_level.push_back(threshold + Window[decision]);
                edge_level.push_back(threshold - Window[decision]);
                edge_level.push_back(threshold + interior);
                repeat (3) edge_decision.push_back(decision);
            end
        end
    endtask

    // At 323.25 LSB decisions 0 to 4 see 323.25, 83.25, -44.75, 19.25 and
    // -12.75 LSB and leave decision 5 3.25 LSB, so its miss gives code 831
    // for 835.
    initial begin
        add_edges(0, 2);
        edge_level.push_back(323.25);
        edge_decision.push_back(5);
        add_edges(3, 4);
    end

    // ------------------------------------------------------------------ stimulus

    typedef enum int {RampUp, RampDown, Random, Edges} phase_t;

    phase_t  phase = RampUp;
    realtime phase_start = 0.0;
    real     random_level = 0.0;
    int      pending_plan = Seeded;
    int      next_edge = 0;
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

    // A new level is set a period after each sampling instant, in hold
    always @(negedge sample) begin
        if (phase == Random) begin
            #(Period);
            random_level = (real'($dist_uniform(seed, -574, 573)) + 0.05
                            + 0.9 * real'($dist_uniform(seed, 0, 999)) / 999.0) * Lsb;
            drive(random_level);
        end else if (phase == Edges && next_edge < edge_level.size()) begin
            #(Period);
            random_level = edge_level[next_edge] * Lsb;
            pending_plan = edge_decision[next_edge];
            next_edge++;
            drive(random_level);
        end
    end

    // ------------------------------------------------------------------ clock

    always #Half clk = ~clk;

    // ------------------------------------------------------------------ expected codes

    real expected       [$];
    int  expected_plan  [$];

    always @(negedge clk) begin
        real level;
        int  planned;
        int  want;
        if (rst_n && valid === 1'b1) begin
            converted++;
            if (expected.size() == 0) begin
                fail("valid without a sampled input");
            end else begin
                level   = expected.pop_front();
                planned = expected_plan.pop_front();
                want    = ideal_code(level);
                checked++;
                if (planned != Seeded)
                    edges_checked++;
                if ((^code) === 1'bx)
                    fail("unknown code");
                else if (planned == 5) begin
                    if (code == want)
                        fail($sformatf("decision 5 forced wrong at %.4f LSB left code %0d", level / Lsb, code));
                    else
                        expected_misses++;
                end else if (code != want && !(near_tie(level) && code == want - 1))
                    fail($sformatf("code %0d for %.4f LSB, expected %0d", code, level / Lsb, want));
            end
        end
    end

    // ------------------------------------------------------------------ forced decisions

    // The bench follows the residue itself, in LSB: the input at the sampling
    // instant less each group switched so far, positive when the p plate is
    // higher. Ramp and random conversions force each of decisions 0 to 4
    // wrong, at random, when its residue lies in its window, and an edge case
    // forces its own decision alone.
    real residue = 0.0;
    int  plan    = Seeded;
    bit  forcing = 1'b0;
    int  force_seed = 6091;

    always @(negedge sample) begin
        if (rst_n) begin
            residue = stimulus($realtime) / Lsb;
            plan    = pending_plan;
            expected.push_back(stimulus($realtime));
            expected_plan.push_back(plan);
        end
    end

    // The model's comparator has decided long before the middle of the low
    // phase. A forced value is released just after the capturing edge, and
    // cmp then keeps it until the model's next decision.
    always @(posedge comp_clk) begin
        int decision;
        bit right;
        bit wrong;

        decision = cycle - 3;
        if (rst_n && decision >= 0 && decision <= 10) begin
            right = residue > 0.0;
            if (plan == Seeded)
                wrong = decision <= 4 && magnitude(residue) <= Window[decision]
                        && $dist_uniform(force_seed, 0, 1) == 1;
            else
                wrong = decision == plan;

            #(0.5 * Half);
            if (rst_n === 1'b1) begin
                if (magnitude(residue) > TieLsb && cmp !== right)
                    fail($sformatf("comparator gave %b for decision %0d on %.4f LSB", cmp, decision, residue));

                if (wrong && plan != Seeded) begin
                    if (plan <= 4 && magnitude(residue) > Window[plan])
                        fail($sformatf("edge case: decision %0d at %.4f LSB is outside its window", plan, residue));
                    if (plan == 5 && (magnitude(residue) > MissResidue || magnitude(residue) <= TieLsb))
                        fail($sformatf("edge case: decision 5 at %.4f LSB is no near miss", residue));
                end

                if (wrong) begin
                    if (decision <= 4)
                        forced[decision]++;
                    forcing = 1'b1;
                    if (right)
                        force dut.cmp = 1'b0;
                    else
                        force dut.cmp = 1'b1;
                end
            end
        end
    end

    task automatic unforce();
        if (forcing)
            release dut.cmp;
        forcing = 1'b0;
    endtask

    // ------------------------------------------------------------------ cycle

    function automatic int code_of_decisions();
        int sum;
        sum = 0;
        for (int k = 0; k < 10; k++)
            if (decisions[k] === 1'b1)
                sum += Weight[k];
        return 2 * sum + (decisions[10] === 1'b1 ? 1 : 0);
    endfunction

    always @(posedge comp_clk) begin
        if (rst_n) begin
            if (cycle < 3)
                fail($sformatf("comparator clocked in cycle %0d", cycle));
            if (pulsed)
                fail("two comparator clocks in one cycle");
            pulsed = 1'b1;
            pulses++;
        end
    end

    always @(posedge clk) begin
        int         previous;
        int         decision;
        int         group;
        logic [9:0] group_mask;
        logic [9:0] want_p;
        logic [9:0] want_n;

        if (rst_n) begin
            decided  = cmp;
            old_p    = dac_p;
            old_n    = dac_n;
            previous = cycle;
            cycle    = (cycle == 13) ? 0 : cycle + 1;

            if ((previous >= 3) != pulsed)
                fail($sformatf("comparator clock %0s in cycle %0d", pulsed ? "given" : "missing", previous));
            pulsed = 1'b0;

            if (previous >= 3) begin
                decision = previous - 3;
                decisions[decision] = decided;
                if (decision <= 9)
                    residue -= decided ? Weight[decision] : -Weight[decision];
            end

            // reset asserted at this edge takes over the checks
            #1;
            unforce();
            // Icarus 13 gives wrong answers for $isunknown of a concatenation
            if (rst_n === 1'b1 && (^{sample, comp_clk, dac_p, dac_n, valid, decided}) === 1'bx) begin
                fail("unknown sequencer signal");
            end else if (rst_n === 1'b1) begin
                // one plate step per decision, on the side that was higher
                want_p = old_p;
                want_n = old_n;
                if (previous >= 3 && previous <= 12) begin
                    group      = 12 - previous;
                    group_mask = 10'b1 << group;
                    if (decided)
                        want_p = old_p | group_mask;
                    else
                        want_n = old_n | group_mask;
                    if ((old_p | old_n) & group_mask)
                        fail($sformatf("group %0d was already switched", group));
                end else if (previous == 13) begin
                    want_p = '0;
                    want_n = '0;
                end
                if (dac_p !== want_p || dac_n !== want_n)
                    fail($sformatf("plates p %b n %b after cycle %0d with cmp %b, expected p %b n %b",
                                   dac_p, dac_n, previous, decided, want_p, want_n));

                if (sample !== (cycle <= 2))
                    fail($sformatf("sample %b in cycle %0d", sample, cycle));

                // valid once every 14 cycles, with the code of the decisions
                since_valid++;
                if (valid !== (cycle == 0))
                    fail($sformatf("valid %b in cycle %0d", valid, cycle));
                if (valid === 1'b1) begin
                    if (since_valid != 14)
                        fail($sformatf("valid after %0d cycles", since_valid));
                    if (pulses != 11)
                        fail($sformatf("%0d comparator clocks in a conversion", pulses));
                    if (code !== code_of_decisions())
                        fail($sformatf("code %0d, decisions give %0d", code, code_of_decisions()));
                    since_valid = 0;
                    pulses      = 0;
                end
            end
        end
    end

    // ------------------------------------------------------------------ reset

    task automatic check_reset();
        if (sample !== 1'b1 || comp_clk !== 1'b0 || dac_p !== '0 || dac_n !== '0
            || valid !== 1'b0 || code !== '0)
            fail($sformatf("under reset: sample %b comp_clk %b dac_p %b dac_n %b valid %b code %b",
                           sample, comp_clk, dac_p, dac_n, valid, code));
    endtask

    // Reset drops the conversion in flight, and the count starts again at
    // cycle 0. It is released in a low phase.
    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        unforce();
        #1;
        check_reset();
        expected.delete();
        expected_plan.delete();
        cycle       = 0;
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

    int edge_start;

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

        // The first conversion after the switch still holds a random level
        wait (converted == 2 * RampLength + RandomCount);
        phase = Edges;
        edge_start = converted;
        wait (converted == edge_start + edge_level.size() + 1);
        @(posedge clk);
        #(Half);

        if (edges_checked != edge_level.size())
            fail($sformatf("%0d of %0d edge cases checked", edges_checked, edge_level.size()));
        if (expected_misses != 1)
            fail($sformatf("%0d decision 5 misses seen, 1 planned", expected_misses));
        for (int decision = 0; decision <= 4; decision++) begin
            $display("forced_%0d = %0d", decision, forced[decision]);
            if (forced[decision] < MinForced)
                fail($sformatf("decision %0d forced wrong %0d times", decision, forced[decision]));
        end
        $display("edge_cases = %0d", edges_checked);
        $display("expected_misses = %0d", expected_misses);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

    initial begin
        #((2 * RampLength + RandomCount + 150) * Conversion);
        $fatal(1, "sequencer_bench: %0d conversions after the time allowed", converted);
    end

endmodule
