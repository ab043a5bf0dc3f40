// ==============================================================================
// sequencer_tb.sv : self-checking Icarus testbench for sar_sequencer
// ==============================================================================

`timescale 1ps / 1ps

module sequencer_tb;

    localparam int Period   = 14290;
    localparam int Half     = Period / 2;
    localparam int CmpDelay = 1000;
    localparam int ShowMax  = 10;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp   = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] code;
    logic       valid;

    sar_sequencer dut (.*);

    // ---------------------------------------------------------------- stimulus

    // Differential inputs in LSB (1/1024 of the 1.0 V full scale). None sits
    // on a code threshold, so the ideal comparator never sees a tie.
    real inputs [] = '{
        0.25,   -0.25,  511.5,  -511.5,
        600.0,  -0.25,  -600.0, 0.25,
        256.5,  255.5,  -255.5, -256.5,
        100.3,  -333.7, 1.5,    -1.5,
        400.2,  -47.6
    };

    bit invert_cmp;
    bit wrong_first;

    // units of each bit line's group, b0 first
    const int Units [10] = '{1, 2, 4, 8, 16, 16, 32, 64, 128, 240};

    // ---------------------------------------------------------------- bookkeeping

    int          failures       = 0;
    int          code_errors    = 0;
    int          unknown_checks = 0;
    int          checked        = 0;
    int          next_input     = 0;
    int          cycle          = 0;
    int          comp_pulses    = 0;
    real         held_input     = 0.0;
    logic [10:0] given          = '0;
    logic [9:0]  expected_code  = '0;
    logic        expected_valid = 1'b0;
    bit          finished       = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= ShowMax)
            $display("FAIL at %0t ps, cycle %0d: %s", $time, cycle, message);
    endtask

    // Thresholds sit at whole LSB from -511 to +511, and code 512 starts
    // just above zero.
    function automatic logic [9:0] ideal_code(input real input_lsb);
        int count;
        count = $rtoi($ceil(input_lsb)) + 511;
        if (count < 0)
            count = 0;
        if (count > 1023)
            count = 1023;
        return 10'(count);
    endfunction

    task automatic park();
        cycle          = 0;
        given          = '0;
        expected_code  = '0;
        expected_valid = 1'b0;
        comp_pulses    = 0;
    endtask

    // ---------------------------------------------------------------- clock

    always #Half clk = ~clk;

    // ---------------------------------------------------------------- expected cycle

    always @(posedge clk) begin
        if (rst_n) begin
            expected_valid = 1'b0;
            cycle = (cycle == 13) ? 0 : cycle + 1;

            if (cycle == 3) begin
                given       = '0;
                comp_pulses = 0;
                if (next_input < inputs.size()) begin
                    held_input = inputs[next_input];
                    next_input++;
                end else begin
                    finished = 1'b1;
                end
            end

            if (cycle == 0) begin
                expected_code  = ideal_code(held_input);
                expected_valid = 1'b1;
                checked++;
                if (comp_pulses != 11)
                    fail($sformatf("%0d comparator clock pulses in a conversion", comp_pulses));
            end
        end
    end

    // ---------------------------------------------------------------- ideal comparator

    // The comparator sees the plates the sequencer really switched, so a wrong
    // driver bit gives a wrong code as well as a driver mismatch. With
    // +wrong_first it gets decision 0 wrong within the 31.5 LSB that the
    // later groups correct, and the codes must not change.
    int   decision;
    real  residue;
    logic result;

    always @(posedge comp_clk) begin
        decision = cycle - 3;
        residue  = held_input;
        for (int group = 0; group < 10; group++)
            residue -= Units[group] * (real'(dac_p[group]) - real'(dac_n[group]));
        result = (residue > 0.0) ^ invert_cmp;
        if (wrong_first && decision == 0 && residue < 31.5 && residue > -31.5)
            result = ~result;

        comp_pulses++;
        if (decision >= 0 && decision <= 10)
            given[10 - decision] = result;
        cmp <= #CmpDelay result;
    end

    // ---------------------------------------------------------------- mid-phase checks

    task automatic check_outputs(input bit high_phase);
        logic       sample_expected;
        logic       comp_clk_expected;
        logic [9:0] plates;
        logic [9:0] plates_p;
        logic [9:0] plates_n;

        // Icarus 13 misreads $isunknown of some concatenations, so a
        // reduction XOR, which is x when any bit is x or z, stands in.
        if ((^{sample, comp_clk, dac_p, dac_n, code, valid}) === 1'bx) begin
            unknown_checks++;
            fail("unknown output");
            return;
        end

        sample_expected   = cycle <= 2;
        comp_clk_expected = !high_phase && cycle >= 3;

        // decision k has switched group 9 - k from cycle 4 + k to cycle 13
        plates = '0;
        for (int decision = 0; decision <= 9; decision++)
            if (cycle >= 4 + decision)
                plates[9 - decision] = 1'b1;
        plates_p = given[10:1] & plates;
        plates_n = ~given[10:1] & plates;

        if (sample !== sample_expected)
            fail($sformatf("sample %b, expected %b", sample, sample_expected));
        if (comp_clk !== comp_clk_expected)
            fail($sformatf("comp_clk %b, expected %b", comp_clk, comp_clk_expected));
        if (dac_p !== plates_p)
            fail($sformatf("dac_p %b, expected %b", dac_p, plates_p));
        if (dac_n !== plates_n)
            fail($sformatf("dac_n %b, expected %b", dac_n, plates_n));
        if (valid !== expected_valid)
            fail($sformatf("valid %b, expected %b", valid, expected_valid));
        if (code !== expected_code) begin
            if (expected_valid && !high_phase) begin
                code_errors++;
                $display("code %0d for input %0.2f LSB, expected %0d",
                         code, held_input, expected_code);
            end
            fail($sformatf("code %0d, expected %0d", code, expected_code));
        end
    endtask

    always @(posedge clk) begin
        #(Period / 4);
        check_outputs(1'b1);
    end

    always @(negedge clk) begin
        #(Period / 4);
        check_outputs(1'b0);
    end

    // ---------------------------------------------------------------- edge timing

    // The clock rises at Half and falls at 0 modulo Period. Registered outputs
    // may only move on a rising edge and the gated comparator clock may only
    // rise on a falling edge. Reset may move them at any time.
    always @(sample or valid or dac_p or dac_n or code) begin
        if (rst_n && $time % Period != Half)
            fail("registered output moved away from a rising clock edge");
    end

    always @(comp_clk) begin
        if (rst_n && comp_clk === 1'b1 && $time % Period != 0)
            fail("comp_clk rose away from a falling clock edge");
        if (rst_n && comp_clk === 1'b0 && $time % Period != Half)
            fail("comp_clk fell away from a rising clock edge");
    end

    // ---------------------------------------------------------------- sequence

    // The step past the edge lets the cycle bookkeeping settle first. Reset
    // moves an eighth of a period after an edge, clear of the mid-phase checks.
    task automatic wait_cycle(input int target);
        do begin
            @(posedge clk);
            #1;
        end while (cycle != target);
    endtask

    initial begin
        invert_cmp  = $test$plusargs("invert_cmp");
        wrong_first = $test$plusargs("wrong_first");

        // release in the low phase
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(Period / 8);
        rst_n = 1'b1;

        // reset during the decisions, released in the low phase
        wait (checked == 6);
        wait_cycle(7);
        #(Period / 8);
        rst_n = 1'b0;
        park();
        @(posedge clk);
        @(negedge clk);
        #(Period / 8);
        rst_n = 1'b1;

        // reset while valid is high, released in the high phase
        wait (checked == 11);
        @(negedge clk);
        #(Period / 8);
        rst_n = 1'b0;
        park();
        repeat (2) @(posedge clk);
        #(Period / 8);
        rst_n = 1'b1;

        wait (finished);
        @(posedge clk);
        #(Period / 2);

        $display("conversions = %0d", checked);
        $display("code_errors = %0d", code_errors);
        $display("unknown_checks = %0d", unknown_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(Period * 14 * (inputs.size() + 4));
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
