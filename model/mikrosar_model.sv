// ==============================================================================
// mikrosar_model.sv : real-number model of the mikrosar converter
// ==============================================================================

`timescale 1ps / 1fs

module mikrosar_model
    import mikrosar_text::*;
#(
    // An input updated less often than this is taken as a staircase
    parameter real SlopeWindow = 10.0e-9
) (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam real Seconds       = 1.0e-12;     // one time unit
    localparam real CommonMode    = 0.75;
    localparam real IdealVref     = 0.5;
    localparam real IdealDelay    = 100.0e-12;
    localparam real SmallestDrive = 1.0e-15;
    localparam int  Names         = 85;
    localparam int  P             = 0;
    localparam int  N             = 1;

    // ------------------------------------------------------------------ sequencer

    // the SR latch powers up low
    logic       cmp = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac_p;
    logic [9:0] dac_n;

    sar_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .sample   (sample),
        .comp_clk (comp_clk),
        .dac_p    (dac_p),
        .dac_n    (dac_n),
        .code     (code),
        .valid    (valid)
    );

    // ------------------------------------------------------------------ parameters

    real vref;
    real step        [2][10];
    real settle      [2][10];
    real held_error  [2][4];
    real tau         [2][3];
    real droop       [2][3];
    real droop_step  [2];
    real ktc         [2];
    real kick_lead   [2];
    real kick_lag    [2];
    real cm_high,  offset_high,  noise_high;
    real cm_low,   offset_low,   noise_low;
    real delay_input [4];
    real delay       [4];
    real clock_route;
    real clock_buffer;

    bit     ideal;
    bit     noisy;
    integer seed;

    string names [Names];
    real   values [Names];
    bit    seen [Names];

    function automatic void list_names();
        int index;
        string sides [2];
        index = 0;
        sides[P] = "p";
        sides[N] = "n";
        names[index++] = "vref";
        foreach (sides[side]) begin
            for (int k = 0; k < 10; k++) names[index++] = $sformatf("step_%s_%0d", sides[side], k);
            for (int k = 0; k < 10; k++) names[index++] = $sformatf("settle_%s_%0d", sides[side], k);
            for (int k = 0; k < 4; k++) names[index++] = $sformatf("held_%s_%0d", sides[side], k);
            for (int k = 0; k < 3; k++) names[index++] = $sformatf("tau_%s_%0d", sides[side], k);
            for (int k = 0; k < 3; k++) names[index++] = $sformatf("droop_%s_%0d", sides[side], k);
            names[index++] = $sformatf("droop_step_%s", sides[side]);
            names[index++] = $sformatf("ktc_%s", sides[side]);
            names[index++] = $sformatf("kick_lead_%s", sides[side]);
            names[index++] = $sformatf("kick_lag_%s", sides[side]);
        end
        names[index++] = "cm_high";
        names[index++] = "offset_high";
        names[index++] = "noise_high";
        names[index++] = "cm_low";
        names[index++] = "offset_low";
        names[index++] = "noise_low";
        for (int k = 0; k < 4; k++) names[index++] = $sformatf("delay_input_%0d", k);
        for (int k = 0; k < 4; k++) names[index++] = $sformatf("delay_%0d", k);
        names[index++] = "clock_route";
        names[index++] = "clock_buffer";
        if (index != Names)
            $fatal(1, "mikrosar_model: %0d parameter names listed, %0d expected", index, Names);
    endfunction

    function automatic int name_index(input string name);
        for (int index = 0; index < Names; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[name_index(name)];
    endfunction

    // One name and one value a line; anything else stops the run, because a
    // model that ran on a half-read file would give figures that look valid.
    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string text;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mikrosar_model: cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            fields = words(line);
            if (fields == 0)
                continue;
            void'($sscanf(line, "%s", name));
            if (name.substr(0, 0) == "#")
                continue;
            text = "";
            if (fields == 2)
                void'($sscanf(line, "%s %s", name, text));
            if (!plain_number(text) || $sscanf(text, "%g", value) != 1)
                $fatal(1, "mikrosar_model: %s:%0d: not one name and one number: %s",
                       path, line_number, line);
            if (value != value || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "mikrosar_model: %s:%0d: %s is not a finite number", path, line_number, name);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "mikrosar_model: %s:%0d: unknown name %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "mikrosar_model: %s:%0d: %s given twice", path, line_number, name);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        for (index = 0; index < Names; index++)
            if (!seen[index])
                $fatal(1, "mikrosar_model: %s: %s is missing", path, names[index]);
    endtask

    task automatic take_parameters();
        string sides [2];
        sides[P] = "p";
        sides[N] = "n";

        vref = value_of("vref");
        foreach (sides[side]) begin
            for (int k = 0; k < 10; k++) step[side][k]       = value_of($sformatf("step_%s_%0d", sides[side], k));
            for (int k = 0; k < 10; k++) settle[side][k]     = value_of($sformatf("settle_%s_%0d", sides[side], k));
            for (int k = 0; k < 4; k++) held_error[side][k] = value_of($sformatf("held_%s_%0d", sides[side], k));
            for (int k = 0; k < 3; k++) tau[side][k]        = value_of($sformatf("tau_%s_%0d", sides[side], k));
            for (int k = 0; k < 3; k++) droop[side][k]      = value_of($sformatf("droop_%s_%0d", sides[side], k));
            droop_step[side] = value_of($sformatf("droop_step_%s", sides[side]));
            ktc[side]       = value_of($sformatf("ktc_%s", sides[side]));
            kick_lead[side] = value_of($sformatf("kick_lead_%s", sides[side]));
            kick_lag[side]  = value_of($sformatf("kick_lag_%s", sides[side]));
        end
        cm_high     = value_of("cm_high");
        offset_high = value_of("offset_high");
        noise_high  = value_of("noise_high");
        cm_low      = value_of("cm_low");
        offset_low  = value_of("offset_low");
        noise_low   = value_of("noise_low");
        for (int k = 0; k < 4; k++) delay_input[k] = value_of($sformatf("delay_input_%0d", k));
        for (int k = 0; k < 4; k++) delay[k]       = value_of($sformatf("delay_%0d", k));
        clock_route  = value_of("clock_route");
        clock_buffer = value_of("clock_buffer");

        if (vref <= 0.0)
            $fatal(1, "mikrosar_model: vref must be positive");
        foreach (step[side, k])
            if (step[side][k] <= 0.0)
                $fatal(1, "mikrosar_model: step_%s_%0d must be positive", sides[side], k);
        if (ktc[P] < 0.0 || ktc[N] < 0.0 || noise_high < 0.0 || noise_low < 0.0)
            $fatal(1, "mikrosar_model: a noise level is negative");
        if (cm_high <= cm_low)
            $fatal(1, "mikrosar_model: cm_high must lie above cm_low");
        for (int k = 0; k < 4; k++) begin
            if (delay_input[k] <= 0.0 || delay[k] < 0.0)
                $fatal(1, "mikrosar_model: delay_input_%0d and delay_%0d must be positive", k, k);
            if (k > 0 && delay_input[k] <= delay_input[k - 1])
                $fatal(1, "mikrosar_model: delay_input_0..3 must rise");
        end
        if (clock_route < 0.0 || clock_buffer < 0.0)
            $fatal(1, "mikrosar_model: clock_route and clock_buffer must not be negative");
    endtask

    // units of each bit line's group, b0 first
    const int Units [10] = '{1, 2, 4, 8, 16, 16, 32, 64, 128, 240};

    task automatic take_ideal();
        vref = IdealVref;
        foreach (step[side, k]) begin
            step[side][k]   = IdealVref * Units[k] / 512.0;
            settle[side][k] = 0.0;
        end
        foreach (held_error[side, k]) held_error[side][k] = 0.0;
        foreach (tau[side, k])        tau[side][k]        = 0.0;
        foreach (droop[side, k])      droop[side][k]      = 0.0;
        droop_step  = '{0.0, 0.0};
        ktc[P]      = 0.0;
        ktc[N]      = 0.0;
        kick_lead   = '{0.0, 0.0};
        kick_lag    = '{0.0, 0.0};
        cm_high     = 0.75;
        offset_high = 0.0;
        noise_high  = 0.0;
        cm_low      = 0.5;
        offset_low  = 0.0;
        noise_low   = 0.0;
        for (int k = 0; k < 4; k++) begin
            delay_input[k] = 10.0 ** (k - 6);
            delay[k]       = IdealDelay;
        end
        clock_route  = 0.0;
        clock_buffer = 0.0;
    endtask

    // Plate drop for every bit pattern, and the highest set bit of each,
    // tabulated once because a loop at every decision slows Icarus down
    real drop [2][1024];
    int  highest [1024];

    task automatic tabulate_drops();
        for (int bits = 0; bits < 1024; bits++) begin
            drop[P][bits] = 0.0;
            drop[N][bits] = 0.0;
            highest[bits] = -1;
            for (int k = 0; k < 10; k++) begin
                if (bits[k]) begin
                    drop[P][bits] += step[P][k];
                    drop[N][bits] += step[N][k];
                    highest[bits] = k;
                end
            end
        end
    endtask

    initial begin
        string path;
        int    noise_option;

        list_names();
        ideal = $test$plusargs("ideal");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("noise=%d", noise_option))
            noise_option = 1;
        if (noise_option != 0 && noise_option != 1)
            $fatal(1, "mikrosar_model: +noise takes 0 or 1");

        if (ideal) begin
            if ($value$plusargs("params=%s", path))
                $fatal(1, "mikrosar_model: give +params or +ideal, not both");
            take_ideal();
            noisy = 1'b0;
        end else begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "mikrosar_model: +params=PATH is required unless +ideal is given");
            read_parameters(path);
            take_parameters();
            noisy = (noise_option == 1);
        end
        tabulate_drops();
    end

    // ------------------------------------------------------------------ shared helpers

    function automatic real gaussian();
        return real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    endfunction

    function automatic real now_seconds();
        return $realtime * Seconds;
    endfunction

    // ------------------------------------------------------------------ input history

    // The input is taken as piecewise linear between its updates, as a
    // real-number source on a time grid gives it. Updates further apart than
    // SlopeWindow are steps, so a DC level has no slope.
    real last_value [2];
    real last_time  [2] = '{-1.0, -1.0};
    real prior_value [2];
    real prior_time  [2] = '{-1.0, -1.0};

    // ------------------------------------------------------------------ sampler

    real sampled_at;
    real stepped_at  [2];
    bit  hold_open   [2];
    real start_value [2];
    real start_time  [2];
    real held        [2];
    real level       [2];

    // kickback state, cleared at every sampling instant
    bit  first_decision;
    int  leader;
    real kicked      [2];
    real highest_plate;

    function automatic real polynomial3(input real c0, input real c1, input real c2, input real x);
        return c0 + x * (c1 + x * c2);
    endfunction

    // held = input + h(x) - t(x) * slope + kT/C draw
    task automatic close_hold(input int side, input real input_level, input real slope);
        real x;
        real error;
        x = input_level - CommonMode;
        error = held_error[side][0] + x * (held_error[side][1] + x * (held_error[side][2] + x * held_error[side][3]))
              - polynomial3(tau[side][0], tau[side][1], tau[side][2], x) * slope;
        if (noisy)
            error += ktc[side] * gaussian();
        level[side]     = x;
        held[side]      = input_level + error;
        hold_open[side] = 1'b0;
    endtask

    // A later update within SlopeWindow closes the segment that holds the
    // sampling instant, so the held level is interpolated, not extrapolated.
    task automatic hold_from_update(input int side);
        real span;
        real slope;
        span = last_time[side] - start_time[side];
        if (span <= SlopeWindow && start_time[side] >= 0.0) begin
            slope = (last_value[side] - start_value[side]) / span;
            close_hold(side, start_value[side] + slope * (sampled_at - start_time[side]), slope);
        end else begin
            close_hold(side, start_value[side], 0.0);
        end
    endtask

    // No update since the sampling instant: carry the last segment on
    task automatic hold_from_history(input int side);
        real span;
        real slope;
        span = last_time[side] - prior_time[side];
        if (prior_time[side] >= 0.0 && span <= SlopeWindow && sampled_at - last_time[side] <= SlopeWindow) begin
            slope = (last_value[side] - prior_value[side]) / span;
            close_hold(side, last_value[side] + slope * (sampled_at - last_time[side]), slope);
        end else begin
            close_hold(side, start_value[side], 0.0);
        end
    endtask

    always @(inp) begin
        prior_value[P] = last_value[P];
        prior_time[P]  = last_time[P];
        last_value[P]  = inp;
        last_time[P]   = $realtime * Seconds;
        if (hold_open[P] && last_time[P] >= sampled_at)
            hold_from_update(P);
    end

    always @(inn) begin
        prior_value[N] = last_value[N];
        prior_time[N]  = last_time[N];
        last_value[N]  = inn;
        last_time[N]   = $realtime * Seconds;
        if (hold_open[N] && last_time[N] >= sampled_at)
            hold_from_update(N);
    end

    always @(negedge sample) begin
        sampled_at     = now_seconds();
        stepped_at     = '{-1.0, -1.0};
        first_decision = 1'b1;
        kicked         = '{0.0, 0.0};
        start_value[P] = inp;
        start_value[N] = inn;
        start_time[P]  = last_time[P];
        start_time[N]  = last_time[N];
        hold_open[P]   = 1'b1;
        hold_open[N]   = 1'b1;
    end

    // ------------------------------------------------------------------ bottom plates

    bit         step_waiting;
    int         step_side;
    int         step_bit;
    logic [9:0] before_p = '0;
    logic [9:0] before_n = '0;

    // A rising bit is a new step. Falling bits return the plates to vref
    // during tracking and leave no residue.
    always @(dac_p or dac_n) begin
        if ((dac_p & ~before_p) != 0) begin
            step_waiting = 1'b1;
            step_side    = P;
            step_bit     = highest[dac_p & ~before_p];
            if (stepped_at[P] < 0.0)
                stepped_at[P] = now_seconds();
        end
        if ((dac_n & ~before_n) != 0) begin
            step_waiting = 1'b1;
            step_side    = N;
            step_bit     = highest[dac_n & ~before_n];
            if (stepped_at[N] < 0.0)
                stepped_at[N] = now_seconds();
        end
        before_p = dac_p;
        before_n = dac_n;
    end

    // A plate droops at its still rate, a polynomial of its level, until its
    // side's first step, and at its stepped rate from then on, when it sits
    // below its input and its own gate leaks charge in.
    function automatic real top_plate(input int side, input logic [9:0] bits, input real now);
        real plate;
        real still;
        real moved;
        still = now - sampled_at;
        moved = 0.0;
        if (stepped_at[side] >= 0.0) begin
            still = stepped_at[side] - sampled_at;
            moved = now - stepped_at[side];
        end
        plate = held[side] - drop[side][bits]
              + polynomial3(droop[side][0], droop[side][1], droop[side][2], level[side]) * still
              + droop_step[side] * moved;
        if (step_waiting && step_side == side)
            plate += settle[side][step_bit];
        return plate;
    endfunction

    // ------------------------------------------------------------------ comparator

    // Offset and noise are linear in the common mode between cm_low and
    // cm_high, and held at their end values outside
    function automatic real across_common_mode(input real common, input real low, input real high);
        if (common <= cm_low)
            return low;
        if (common >= cm_high)
            return high;
        return low + (high - low) * (common - cm_low) / (cm_high - cm_low);
    endfunction

    // Linear in ln(input), with the end segments carried on past the table
    function automatic real delay_at(input real drive);
        real u;
        int  k;
        u = $ln(drive > SmallestDrive ? drive : SmallestDrive);
        k = 0;
        while (k < 2 && u > $ln(delay_input[k + 1]))
            k++;
        return delay[k] + (delay[k + 1] - delay[k]) * (u - $ln(delay_input[k]))
                        / ($ln(delay_input[k + 1]) - $ln(delay_input[k]));
    endfunction

    // ------------------------------------------------------------------ kickback

    // In reset the comparator's shared source node follows the higher top
    // plate and cannot follow it down between decisions. The next evaluation
    // and reset take charge from both plates, in proportion to how far the
    // higher plate fell, with one coefficient for the plate that led and
    // one for the other.
    task automatic take_kickback(inout real plate_p, inout real plate_n);
        real fall;
        plate_p -= kicked[P];
        plate_n -= kicked[N];
        if (!first_decision) begin
            fall = highest_plate - (plate_p > plate_n ? plate_p : plate_n);
            if (fall > 0.0) begin
                kicked[leader]     += kick_lead[leader] * fall;
                kicked[1 - leader] += kick_lag[1 - leader] * fall;
                plate_p -= (leader == P ? kick_lead[P] : kick_lag[P]) * fall;
                plate_n -= (leader == N ? kick_lead[N] : kick_lag[N]) * fall;
            end
        end
        first_decision = 1'b0;
        leader         = plate_p > plate_n ? P : N;
        highest_plate  = plate_p > plate_n ? plate_p : plate_n;
    endtask

    // ------------------------------------------------------------------ decisions

    int           decision_number = 0;
    logic [32:0]  decision_done;
    real          top_p;
    real          top_n;
    real          overdrive;
    real          decision_delay;
    bit           decision;

    // The noise draw is an estimate from .noise of the first stage, since
    // ngspice gives no noise in a transient.
    always @(posedge comp_clk) begin
        real now;
        real common;
        if (hold_open[P]) hold_from_history(P);
        if (hold_open[N]) hold_from_history(N);

        now   = now_seconds();
        top_p = top_plate(P, dac_p, now);
        top_n = top_plate(N, dac_n, now);
        step_waiting = 1'b0;
        take_kickback(top_p, top_n);

        common    = 0.5 * (top_p + top_n);
        overdrive = top_p - top_n - across_common_mode(common, offset_low, offset_high);
        if (noisy)
            overdrive += across_common_mode(common, noise_low, noise_high) * gaussian();
        decision       = overdrive > 0.0;
        decision_delay = ideal ? IdealDelay : delay_at(overdrive < 0.0 ? -overdrive : overdrive);
        if (decision_delay < 0.0)
            decision_delay = 0.0;

        decision_number++;
        decision_done <= #((clock_route + clock_buffer + decision_delay) / Seconds)
                         {decision_number[31:0], decision};
    end

    // On transistors the comparator's clock arrives clock_route (the routed
    // sequencer output) and clock_buffer (its boundary buffer) after the
    // falling edge of clk, so each result is due that much later. The
    // sequencer captures cmp at the next rising edge of clk. A decision still
    // pending at that edge is lost, and the SR latch keeps its last result.
    always @(posedge clk)
        decision_number++;

    always @(decision_done)
        if (decision_done[32:1] == decision_number[31:0])
            cmp = decision_done[0];

endmodule
