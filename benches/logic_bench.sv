// Logic bench: the sequencer RTL around the real-number model, self-checking (scripts/logic_bench.sh)
`timescale 1ns/10ps

module logic_bench;

    localparam int SettleCycles    = 256;
    localparam int ClearCycles     = 16;
    localparam int ArmCycles       = 16;
    localparam int ZeroLimit       = 64;
    localparam int IntegrateCycles = 128;
    localparam int DeintLimit      = 2 * IntegrateCycles + 16;
    localparam int RotateCycles    = 32;
    localparam int LongPasses      = 32;
    localparam int CodeMax         = 8191;
    localparam int Units           = 9;

    // An input change reaches the outputs through two synchroniser stages and
    // the output register, so ready and error are not compared for this many
    // samples after the bench moves enable or long_mode.
    localparam int InputLatency    = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        long_mode = 1'b0;
    wire         cmp;
    logic        bias_en, int_en, ref_en, int_reset;
    logic [8:0]  dem;
    logic [12:0] code;
    logic        valid, ready, error;

    gimslope_seq sequencer (
        .clk, .rst_n, .enable, .long_mode, .cmp,
        .bias_en, .int_en, .ref_en, .int_reset, .dem,
        .code, .valid, .ready, .error
    );

    gimslope_model analog (
        .clk, .bias_en, .int_en, .ref_en, .int_reset, .dem, .cmp
    );

    always #50 clk = ~clk;

    // Check count
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %0.1f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic int pointer(input logic [8:0] lines);
        pointer = -1;
        if ($onehot(lines))
            for (int k = 0; k < Units; k++)
                if (lines[k]) pointer = k;
    endfunction

    // Phase as the outputs show it
    typedef enum {OFF, SETTLE, CLEAR, ARM, ZERO, INTEGRATE, DEINTEGRATE, ROTATE, BROKEN} seen_t;

    function automatic seen_t classify(input seen_t previous);
        if (!bias_en) begin
            if (int_reset && !int_en && !ref_en) return OFF;
            return BROKEN;
        end
        if (int_reset) begin
            if (int_en || ref_en) return BROKEN;
            if (previous == OFF || previous == SETTLE) return SETTLE;
            return CLEAR;
        end
        if (int_en && ref_en) return BROKEN;
        if (int_en) begin
            if (previous == SETTLE || previous == CLEAR || previous == ARM) return ARM;
            return INTEGRATE;
        end
        if (ref_en) begin
            if (previous == ARM || previous == ZERO) return ZERO;
            return DEINTEGRATE;
        end
        return ROTATE;
    endfunction

    function automatic bit legal(input seen_t from, input seen_t to);
        case (to)
            OFF:         return 1'b1;
            SETTLE:      return from == OFF;
            CLEAR:       return from == ZERO || from == DEINTEGRATE;
            ARM:         return from == SETTLE || from == CLEAR;
            ZERO:        return from == ARM;
            INTEGRATE:   return from == ZERO || from == ROTATE;
            DEINTEGRATE: return from == INTEGRATE;
            ROTATE:      return from == DEINTEGRATE;
            default:     return 1'b0;
        endcase
    endfunction

    // Observer state
    seen_t       phase = OFF;
    int          phase_cycles = 0;
    logic [8:0]  dem_before;
    logic [12:0] code_before;
    logic        error_before = 1'b0;
    bit          pass_end;
    int          limits = 0;
    int          codes = 0;
    int          forced_codes = 0;

    // Scoreboard of the code being made
    int  unit_now = -1;
    int  expected_unit = 0;
    int  passes = 0;
    real expected_sum = 0.0;
    int  deintegrate_sum = 0;
    bit  spoiled = 1'b0;
    bit  mode_long = 1'b0;
    bit  mode_pending = 1'b0;
    bit  equal_ratios = 1'b0;

    // Stimulus flags
    bit  comparator_forced = 1'b0;
    int  quiet = 0;

    // Expected levels of ready and error, compared in spans
    bit  ready_model = 1'b0;
    int  ready_wrong = 0;
    real ready_since = 0.0;
    bit  error_model = 1'b0;
    int  error_wrong = 0;
    real error_since = 0.0;

    task automatic close_spans;
        check(ready_wrong == 0, $sformatf("ready differed from %0b in %0d samples since %0.1f us",
                                          ready_model, ready_wrong, ready_since / 1000.0));
        check(error_wrong == 0, $sformatf("error differed from %0b in %0d samples since %0.1f us",
                                          error_model, error_wrong, error_since / 1000.0));
        ready_wrong = 0;
        error_wrong = 0;
        ready_since = $realtime;
        error_since = $realtime;
    endtask

    task automatic ready_becomes(input bit value, input string why);
        if (value == ready_model) return;
        check(ready_wrong == 0, $sformatf("ready differed from %0b in %0d samples since %0.1f us",
                                          ready_model, ready_wrong, ready_since / 1000.0));
        if (value) check(ready === 1'b1, {"ready is not high with ", why});
        ready_model = value;
        ready_wrong = 0;
        ready_since = $realtime;
    endtask

    task automatic error_becomes(input bit value);
        if (value == error_model) return;
        check(error_wrong == 0, $sformatf("error differed from %0b in %0d samples since %0.1f us",
                                          error_model, error_wrong, error_since / 1000.0));
        error_model = value;
        error_wrong = 0;
        error_since = $realtime;
    endtask

    task automatic start_code;
        passes          = 0;
        expected_sum    = 0.0;
        deintegrate_sum = 0;
        spoiled         = comparator_forced;
    endtask

    // A code strobed by valid
    task automatic code_shown;
        int    total;
        real   floor_sum, ceiling_sum;
        string kind;
        if (mode_long) kind = "long";
        else           kind = "128-cycle";
        codes++;
        total = deintegrate_sum > CodeMax ? CodeMax : deintegrate_sum;
        check(code == total, $sformatf("code %0d, but its DEINTEGRATE phases ran %0d cycles",
                                       code, deintegrate_sum));
        if (spoiled) begin
            if (!error) forced_codes++;
        end else begin
            check(code >= expected_sum - 1.0 && code <= expected_sum + 1.0,
                  $sformatf("%s code %0d against %0.3f", kind, code, expected_sum));
            if (mode_long && equal_ratios) begin
                floor_sum   = $floor(expected_sum);
                ceiling_sum = $ceil(expected_sum);
                check(code == floor_sum || code == ceiling_sum,
                      $sformatf("long code %0d with equal ratios is not the floor or ceiling of %0.3f",
                                code, expected_sum));
            end
        end
        ready_becomes(1'b1, {"a ", kind, " code"});
    endtask

    // DEINTEGRATE ended on the comparator
    task automatic pass_ended(input int deintegrate_cycles);
        int next_unit;
        passes++;
        if (unit_now >= 0)
            expected_sum += 128.0 * analog.ip[unit_now] / analog.ir[unit_now];
        deintegrate_sum += deintegrate_cycles;
        if (comparator_forced) spoiled = 1'b1;
        next_unit = (unit_now + 1) % Units;

        if (mode_pending) begin
            check(!valid, "valid after the pass in which long_mode moved");
            mode_long    = long_mode;
            mode_pending = 1'b0;
            next_unit    = 0;
            start_code();
        end else if (!mode_long || passes == LongPasses) begin
            if (mode_long) check(valid === 1'b1, "no valid after a long code");
            else           check(valid === 1'b1, "no valid after a 128-cycle code");
            if (valid) code_shown();
            if (mode_long) next_unit = 0;
            start_code();
        end else begin
            check(!valid, $sformatf("valid after pass %0d of a long code", passes));
        end

        check(pointer(dem) == next_unit,
              $sformatf("pointer %b at the start of ROTATE after unit %0d, expected unit %0d",
                        dem, unit_now, next_unit));
        expected_unit = next_unit;
        unit_now = -1;
        pass_end = 1'b1;
    endtask

    // Checks on a phase that has just ended
    task automatic phase_ended(input seen_t ended, input int length, input seen_t next);
        check(legal(ended, next), $sformatf("phase %s followed by %s", ended.name(), next.name()));
        if (next == OFF) return;
        case (ended)
            SETTLE:    check(length == SettleCycles, $sformatf("SETTLE of %0d cycles", length));
            CLEAR:     check(length == ClearCycles, $sformatf("CLEAR of %0d cycles", length));
            ARM:       check(length == ArmCycles, $sformatf("ARM of %0d cycles", length));
            INTEGRATE: check(length == IntegrateCycles, $sformatf("INTEGRATE of %0d cycles", length));
            ROTATE:    check(length == RotateCycles, $sformatf("ROTATE of %0d cycles", length));
            ZERO:
                if (next == CLEAR)
                    check(length == ZeroLimit, $sformatf("ZERO ended at its limit after %0d cycles", length));
                else
                    check(length <= ZeroLimit, $sformatf("ZERO of %0d cycles", length));
            DEINTEGRATE:
                if (next == CLEAR)
                    check(length == DeintLimit,
                          $sformatf("DEINTEGRATE ended at its limit after %0d cycles", length));
                else begin
                    check(length <= DeintLimit, $sformatf("DEINTEGRATE of %0d cycles", length));
                    pass_ended(length);
                end
            default: ;
        endcase
    endtask

    task automatic phase_started(input seen_t started);
        case (started)
            OFF: begin
                start_code();
                mode_pending = 1'b0;
                expected_unit = 0;
            end

            CLEAR: begin
                limits++;
                check(error === 1'b1, "error is not set with the limit");
                check(analog.vcap == 0.0, $sformatf("integrator not reset in CLEAR (%0.4f V)", analog.vcap));
                error_becomes(1'b1);
                start_code();
            end

            ARM: begin
                check(dem === 9'd1, $sformatf("pointer %b in ARM", dem));
                start_code();
                mode_long = long_mode;
                mode_pending = 1'b0;
                expected_unit = 0;
            end

            INTEGRATE: begin
                unit_now = pointer(dem);
                check(unit_now == expected_unit,
                      $sformatf("INTEGRATE with pointer %b, expected unit %0d", dem, expected_unit));
                if (comparator_forced) spoiled = 1'b1;
            end

            default: ;
        endcase
    endtask

    // Observer, sampled between clock edges
    always @(negedge clk) begin : observer
        seen_t now;
        pass_end = 1'b0;

        // A broken sample is reported once, and the next one is read as after OFF
        if (phase == BROKEN) phase = OFF;
        now = classify(phase);
        if (now != phase) begin
            phase_ended(phase, phase_cycles, now);
            phase = now;
            phase_cycles = 1;
            phase_started(now);
        end else begin
            phase_cycles++;
        end
        if (phase == BROKEN)
            check(1'b0, $sformatf("outputs bias_en %b int_reset %b int_en %b ref_en %b",
                                  bias_en, int_reset, int_en, ref_en));

        if (valid && !pass_end)
            check(1'b0, $sformatf("valid outside the end of a pass, in %s", phase.name()));
        if (code !== code_before && !(valid && pass_end) && rst_n)
            check(1'b0, $sformatf("code moved from %0d to %0d without valid", code_before, code));
        if (dem !== dem_before && rst_n &&
            !(phase_cycles == 1 && (phase == ROTATE || phase == CLEAR || phase == OFF)))
            check(1'b0, $sformatf("pointer moved from %b to %b inside %s", dem_before, dem, phase.name()));
        if (error && !error_before && rst_n && !(phase == CLEAR && phase_cycles == 1))
            check(1'b0, $sformatf("error rose in %s", phase.name()));

        if (quiet > 0) quiet--;
        else begin
            if (ready !== ready_model) ready_wrong++;
            if (error !== error_model) error_wrong++;
        end

        dem_before   = dem;
        code_before  = code;
        error_before = error;
    end

    // Stimulus steps
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #20;
    endtask

    task automatic set_enable(input bit value);
        enable = value;
        quiet = InputLatency;
        if (!value) begin
            ready_becomes(1'b0, "");
            error_becomes(1'b0);
        end
    endtask

    task automatic set_mode(input bit value);
        long_mode = value;
        quiet = InputLatency;
        mode_pending = 1'b1;
        ready_becomes(1'b0, "");
    endtask

    // The net between model and sequencer is forced, not the model's own
    // variable, so that a release gives back the model's present output at once.
    task automatic force_comparator(input bit value);
        if (value) force cmp = 1'b1;
        else       force cmp = 1'b0;
        comparator_forced = 1'b1;
    endtask

    task automatic release_comparator;
        release cmp;
        comparator_forced = 1'b0;
    endtask

    task automatic wait_codes(input int count, input int limit);
        int target, spent;
        target = codes + count;
        spent = 0;
        while (codes < target && spent < limit) begin
            @(posedge clk);
            spent++;
        end
        #20;
        check(codes >= target, $sformatf("%0d codes within %0d cycles, %0d seen", count, limit,
                                         count - (target - codes)));
    endtask

    task automatic wait_limits(input int count, input int limit);
        int target, spent;
        target = limits + count;
        spent = 0;
        while (limits < target && spent < limit) begin
            @(posedge clk);
            spent++;
        end
        #20;
        check(limits >= target, $sformatf("%0d limits within %0d cycles", count, limit));
    endtask

    // Waits for the given pass of the code being made to be in INTEGRATE
    task automatic wait_integrate(input int pass_index, input int limit);
        int spent;
        spent = 0;
        while (!(phase == INTEGRATE && passes == pass_index) && spent < limit) begin
            @(posedge clk);
            spent++;
        end
        #20;
        check(phase == INTEGRATE, $sformatf("no INTEGRATE of pass %0d within %0d cycles", pass_index, limit));
    endtask

    task automatic wait_phase(input seen_t target, input int limit);
        int spent;
        spent = 0;
        while (phase != target && spent < limit) begin
            @(posedge clk);
            spent++;
        end
        #20;
        check(phase == target, $sformatf("no %s within %0d cycles", target.name(), limit));
    endtask

    // Model data: I_P of each unit over a common I_R, both in A, and the
    // comparator's offset in V and delay in ns. I_R is the same at every unit
    // because the overshoot of one DEINTEGRATE is removed in the next pass by
    // the next unit's I_R, which can put a code a few hundredths of a count
    // beyond the 1 count that the checks allow (design notes).
    real unit_ip [0:8];

    task automatic load_units(input real ir_all, input real offset, input real delay);
        equal_ratios = 1'b1;
        for (int k = 0; k < Units; k++) begin
            analog.ip[k] = unit_ip[k];
            analog.ir[k] = ir_all;
            if (unit_ip[k] != unit_ip[0]) equal_ratios = 1'b0;
        end
        analog.cmp_offset = offset;
        analog.cmp_delay = delay;
    endtask

    // I_P from 0.975 to 1.026 uA, about the 2.6 % sigma of the ratio in the core's mismatch samples
    task automatic load_spread;
        unit_ip = '{1.000e-6, 1.013e-6, 0.988e-6, 1.026e-6, 0.975e-6,
                    1.007e-6, 0.994e-6, 1.019e-6, 0.981e-6};
        load_units(1.587e-6, 2e-3, 60.0);
    endtask

    task automatic load_equal(input real ip_all, input real ir_all, input real offset, input real delay);
        for (int k = 0; k < Units; k++) unit_ip[k] = ip_all;
        load_units(ir_all, offset, delay);
    endtask

    localparam int PassCycles = IntegrateCycles + DeintLimit + RotateCycles;
    localparam int StartCycles = SettleCycles + ArmCycles + ZeroLimit;
    localparam int LongCycles = LongPasses * PassCycles;

    initial begin : stimulus
        #1;
        load_spread();

        // Reset, then 128-cycle codes through two rotations
        cycles(5);
        rst_n = 1'b1;
        cycles(10);
        set_enable(1'b1);
        wait_codes(20, StartCycles + 20 * PassCycles);

        // Mode changes inside a pass, to long and back in the middle of a sum
        wait_integrate(0, PassCycles);
        cycles(40);
        set_mode(1'b1);
        wait_codes(2, 3 * LongCycles);
        wait_integrate(10, LongCycles);
        cycles(40);
        set_mode(1'b0);
        wait_codes(3, 5 * PassCycles);

        // Mode changes in ROTATE, between codes
        wait_codes(1, 2 * PassCycles);
        cycles(10);
        set_mode(1'b1);
        wait_codes(1, 2 * LongCycles);
        cycles(10);
        set_mode(1'b0);
        wait_codes(2, 4 * PassCycles);

        // Disabled in the middle of a pass, then a mode change while disabled
        wait_integrate(0, PassCycles);
        cycles(60);
        set_enable(1'b0);
        cycles(20);
        check(dem === 9'd1 && !bias_en && int_reset, "outputs while disabled");
        set_enable(1'b1);
        wait_codes(2, StartCycles + 2 * PassCycles);
        set_enable(1'b0);
        cycles(10);
        set_mode(1'b1);
        cycles(10);
        set_enable(1'b1);
        wait_codes(1, StartCycles + LongCycles);

        // Equal ratios at every unit: long codes are the floor or ceiling of 4096 mu
        set_enable(1'b0);
        cycles(5);
        load_equal(1.000e-6, 1.587e-6, 0.0, 50.0);
        set_enable(1'b1);
        wait_codes(2, StartCycles + 2 * LongCycles);
        set_enable(1'b0);
        cycles(5);
        load_equal(0.700e-6, 1.450e-6, -3e-3, 90.0);
        set_enable(1'b1);
        wait_codes(1, StartCycles + LongCycles);
        set_enable(1'b0);
        cycles(5);
        load_equal(1.100e-6, 1.300e-6, 5e-3, 30.0);
        set_enable(1'b1);
        wait_codes(1, StartCycles + LongCycles);

        // Comparator stuck low from SETTLE: ZERO reaches its limit, and is
        // released in CLEAR so that the ZERO after it starts below threshold
        set_enable(1'b0);
        cycles(5);
        load_spread();
        set_mode(1'b0);
        cycles(5);
        set_enable(1'b1);
        cycles(20);
        force_comparator(1'b0);
        wait_limits(3, StartCycles + 3 * (ClearCycles + ArmCycles + ZeroLimit));
        cycles(5);
        release_comparator();
        wait_codes(3, StartCycles + 3 * PassCycles);

        // Stuck low in INTEGRATE: DEINTEGRATE reaches its limit, then ZERO
        wait_integrate(0, PassCycles);
        cycles(40);
        force_comparator(1'b0);
        wait_limits(2, 2 * PassCycles);
        cycles(5);
        release_comparator();
        wait_codes(3, StartCycles + 3 * PassCycles);
        check(error === 1'b1, "error cleared before enable fell");

        // error clears with enable
        set_enable(1'b0);
        cycles(10);
        set_enable(1'b1);
        wait_codes(2, StartCycles + 2 * PassCycles);

        // Stuck high from INTEGRATE: DEINTEGRATE never sees the comparator
        // low, so it reaches its limit, and so does each ZERO after it
        wait_integrate(0, PassCycles);
        cycles(40);
        force_comparator(1'b1);
        wait_limits(3, PassCycles + 2 * (ClearCycles + ArmCycles + ZeroLimit));
        check(error === 1'b1, "no error with the comparator stuck high");
        cycles(5);
        release_comparator();
        wait_codes(3, StartCycles + 3 * PassCycles);

        // Stuck low in pass 6 of a long code: no partial sum, then a whole code from unit 0
        set_enable(1'b0);
        cycles(5);
        set_mode(1'b1);
        cycles(5);
        set_enable(1'b1);
        wait_integrate(6, StartCycles + 7 * PassCycles);
        cycles(40);
        force_comparator(1'b0);
        wait_limits(1, PassCycles);
        cycles(5);
        release_comparator();
        wait_codes(1, StartCycles + LongCycles);

        // Reset in the middle of DEINTEGRATE: the outputs clear at once
        set_mode(1'b0);
        wait_codes(1, 3 * PassCycles);
        wait_phase(DEINTEGRATE, PassCycles);
        #7;
        rst_n = 1'b0;
        #1;
        check({bias_en, int_en, ref_en, int_reset, dem, code, valid, ready, error} ===
              {1'b0, 1'b0, 1'b0, 1'b1, 9'd1, 13'd0, 1'b0, 1'b0, 1'b0},
              "outputs not cleared at once by rst_n");
        ready_becomes(1'b0, "");
        error_becomes(1'b0);
        quiet = InputLatency;
        cycles(3);
        rst_n = 1'b1;
        wait_codes(2, StartCycles + 2 * PassCycles);

        // Spans still open
        close_spans();
        check(analog.faults == 0, $sformatf("model saw %0d passes with no one-hot pointer", analog.faults));

        check(forced_codes == 0,
              $sformatf("%0d codes strobed with error low while the comparator was forced", forced_codes));
        $display("codes_checked = %0d", codes);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
