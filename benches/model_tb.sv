// ==============================================================================
// model_tb.sv : stimulus and code capture for the real-number model
// ==============================================================================

`timescale 1ps / 1fs

module model_tb;

    import mikrosar_text::*;

    // 70 MHz, with the half period a whole number of femtoseconds divisible
    // by four, so the input grid below stays locked to the clock edges.
    localparam realtime Half       = 7142.856;
    localparam realtime Period     = 2.0 * Half;
    localparam realtime Conversion = 14.0 * Period;
    localparam realtime SineGrid   = Period / 8.0;
    localparam realtime RampGrid   = Period / 2.0;
    localparam real     CommonMode = 0.75;
    localparam real     Pi         = 3.14159265358979323846;
    localparam int      Skipped    = 2;
    localparam int      MaxLevels  = 1000000;

    // ------------------------------------------------------------------ device

    real        inp = CommonMode;
    real        inn = CommonMode;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code;
    logic       valid;

    mikrosar_model dut (.*);

    // ------------------------------------------------------------------ options

    typedef enum int {Dc, Sine, Ramp} kind_t;

    string   mode;
    kind_t   kind;
    string   out_path;
    string   levels_path;
    real     amplitude;
    int      cycles;
    int      length;
    real     ramp_start;
    real     ramp_stop;
    int      conversions;
    real     levels [];
    real     found [$];
    realtime first_sample;

    task automatic read_levels(input string path);
        int    file;
        int    fields;
        real   value;
        string line;
        string text;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open the level file %s", path);
        while ($fgets(line, file) != 0) begin
            fields = words(line);
            if (fields == 0)
                continue;
            text = "";
            if (fields == 1)
                void'($sscanf(line, "%s", text));
            if (!plain_number(text) || $sscanf(text, "%g", value) != 1)
                $fatal(1, "model_tb: %s: not one number a line: %s", path, line);
            found.push_back(value);
        end
        $fclose(file);
        if (found.size() == 0 || found.size() > MaxLevels)
            $fatal(1, "model_tb: %s holds %0d levels", path, found.size());
        levels = new [found.size()];
        foreach (found[index])
            levels[index] = found[index];
    endtask

    function automatic real need_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "model_tb: +%s is required in mode %s", name, mode);
        return value;
    endfunction

    function automatic int need_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "model_tb: +%s is required in mode %s", name, mode);
        return value;
    endfunction

    // ------------------------------------------------------------------ stimulus

    // Conversion n (from the first kept one) is sampled at first_sample + n * Conversion
    function automatic real differential(input realtime now);
        real share;
        case (kind)
            Sine:
                return amplitude * $sin(2.0 * Pi * cycles * (now - first_sample) / (length * Conversion)
                                        + Pi / (2.0 * length));
            Ramp: begin
                share = (now - first_sample) / ((conversions - 1) * Conversion);
                if (share < 0.0) share = 0.0;
                if (share > 1.0) share = 1.0;
                return ramp_start + (ramp_stop - ramp_start) * share;
            end
            default:
                return levels[0];
        endcase
    endfunction

    task automatic drive(input real value);
        inp = CommonMode + 0.5 * value;
        inn = CommonMode - 0.5 * value;
    endtask

    // ------------------------------------------------------------------ clock

    always #Half clk = ~clk;

    // ------------------------------------------------------------------ run

    int  out_file;
    int  wanted;
    int  finished = 0;
    int  kept     = 0;
    real record [$];

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: +mode=dc|sine|ramp is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +out=PATH is required");

        // Icarus cannot take a case statement on a string
        if (mode == "dc")
            kind = Dc;
        else if (mode == "sine")
            kind = Sine;
        else if (mode == "ramp")
            kind = Ramp;
        else
            $fatal(1, "model_tb: unknown mode %s", mode);

        case (kind)
            Dc: begin
                if (!$value$plusargs("levels=%s", levels_path))
                    $fatal(1, "model_tb: +levels=PATH is required in mode dc");
                read_levels(levels_path);
                wanted = levels.size();
            end
            Sine: begin
                amplitude = need_real("amplitude");
                cycles    = need_int("cycles");
                length    = need_int("length");
                if (length < 2 || cycles < 1)
                    $fatal(1, "model_tb: %0d cycles in %0d conversions", cycles, length);
                wanted = length;
            end
            Ramp: begin
                ramp_start  = need_real("start");
                ramp_stop   = need_real("stop");
                conversions = need_int("conversions");
                if (conversions < 2)
                    $fatal(1, "model_tb: a ramp needs at least two conversions");
                wanted = conversions;
            end
        endcase

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "model_tb: cannot write %s", out_path);

        // Reset parks the counter in cycle 0 and is released in the low phase
        // before the rising edge at 2 * Period + Half, which starts cycle 1.
        // Sampling falls two edges later, at the start of cycle 3.
        first_sample = 2.0 * Period + Half + 2.0 * Period + Skipped * Conversion;
        drive((kind == Dc) ? levels[0] : differential(0.0));
        #(2.0 * Period + 0.25 * Half);
        rst_n = 1'b1;
    end

    // A DC level changes half a conversion before its sampling instant, in
    // the previous conversion's hold. Grid points sit half a step off the
    // clock edges. The ramp needs no fine grid, since its slope is tiny.
    initial begin : stimulus
        realtime grid;
        wait (wanted > 0);
        if (kind == Dc) begin
            #(first_sample - 0.5 * Conversion);
            foreach (levels[index]) begin
                drive(levels[index]);
                #(Conversion);
            end
        end else begin
            grid = (kind == Sine) ? SineGrid : RampGrid;
            #(0.5 * grid);
            forever begin
                drive(differential($realtime));
                #(grid);
            end
        end
    end

    // ------------------------------------------------------------------ capture

    // Each conversion's code is written beside the input at its sampling
    // instant, eleven cycles before valid.
    always @(negedge clk) begin
        if (valid === 1'b1) begin
            if ((^code) === 1'bx)
                $fatal(1, "model_tb: unknown code at %t", $realtime);
            if (finished >= Skipped) begin
                $fdisplay(out_file, "%0d %.9e", code, (kind == Dc) ? levels[kept]
                                                      : differential($realtime - Half - 11.0 * Period));
                kept++;
            end
            finished++;
            if (kept == wanted) begin
                $fclose(out_file);
                $finish;
            end
        end
    end

    always @(negedge dut.sequencer.sample) begin : sampling_check
        realtime expected;
        expected = first_sample + (finished - Skipped) * Conversion;
        if (rst_n && ($realtime - expected > 0.01 || expected - $realtime > 0.01))
            $fatal(1, "model_tb: sampling instant at %t, expected %t", $realtime, expected);
    end

    initial begin
        #(first_sample + 1.0);
        wait (wanted > 0);
        #((wanted + 2) * Conversion);
        $fatal(1, "model_tb: %0d of %0d codes after the time allowed", kept, wanted);
    end

endmodule
