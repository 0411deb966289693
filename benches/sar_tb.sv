`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 500.0;
    localparam int DRAWS = 10000;
    localparam real STEP_MV = 1.13;
    localparam real HALF_STEP_MV = 0.56;

    // rising edges after en: two synchroniser flops, three settle cycles with the
    // MSB trial set on the last, one decision a cycle with the second trial held
    // one extra cycle, and cal_done one cycle after the last bit
    localparam int MSB_TRIAL_EDGE = 5;
    localparam int DONE_EDGE = 13;
    localparam int TRACE_EDGES = DONE_EDGE + 3;

    // a decision closer to the trip point than the settling error seen at its
    // strobe may go either way; an error above this bound is a failure
    localparam real SETTLING_BOUND_MV = 0.5;
    localparam real ROUNDING_MV = 1.0e-6;
    localparam real OUTPUT_MATCH_MV = 0.01;

    logic       en;
    logic       clk_cal = 1'b0;
    logic       clock_running = 1'b1;
    logic       cal_done;
    logic [5:0] trim;
    real        bb_p;
    real        bb_n;

    // LO running, RF port terminated and silent
    real lo_mhz = 200.0;
    real silent_v = 0.0;
    real tone_mhz = 401.0;

    antsubrx_model dut (
        .en(en),
        .clk_cal(clk_cal),
        .lo_mhz(lo_mhz),
        .tone_a_v(silent_v),
        .tone_a_mhz(tone_mhz),
        .tone_b_v(silent_v),
        .tone_b_mhz(tone_mhz),
        .cal_done(cal_done),
        .trim(trim),
        .bb_p(bb_p),
        .bb_n(bb_n)
    );

    // draw of the channel under test, in mV
    real offset_mv;
    real weight_mv [0:5];
    real half_mv;
    real trip_mv;
    int  seed = 4051;

    // trace of one wake, indexed by rising edges since en rose
    int  edges = 0;
    int  start_edge = 0;
    int  trim_after [0:TRACE_EDGES];
    bit  done_after [0:TRACE_EDGES];
    real level_before [0:TRACE_EDGES];
    real trial_level_mv [0:63];
    bit  unknown_seen = 1'b0;

    int  draw_count = DRAWS;
    int  draws = 0;
    int  cases = 0;
    int  failures = 0;
    int  errors;
    int  ambiguous = 0;
    int  code;
    string name;

    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk_cal = ~clk_cal;
    end

    function automatic real difference_mv();
        difference_mv = 1.0e3 * (bb_p - bb_n);
    endfunction

    function automatic bit outputs_unknown();
        outputs_unknown = $isunknown(trim) || $isunknown(cal_done) || bb_p != bb_p || bb_n != bb_n;
    endfunction

    // codes after each rising edge and the baseband at each falling edge, where
    // the comparator fires
    always @(posedge clk_cal) begin
        edges++;
        #1;
        if (outputs_unknown())
            unknown_seen = 1'b1;
        if (en && edges - start_edge <= TRACE_EDGES) begin
            trim_after[edges - start_edge] = trim;
            done_after[edges - start_edge] = cal_done;
        end
    end

    always @(negedge clk_cal) begin
        #1;
        if (outputs_unknown())
            unknown_seen = 1'b1;
        if (en && edges - start_edge < TRACE_EDGES)
            level_before[edges - start_edge + 1] = difference_mv();
    end

    // output of the draw: offset_mv is the output at code 32 with the half step on
    function automatic real level_mv(input int trial, input bit half_on);
        level_mv = offset_mv - weight_mv[5] + (half_on ? 0.0 : half_mv);
        for (int k = 0; k < 6; k++)
            if (trial[k])
                level_mv += weight_mv[k];
    endfunction

    task automatic tabulate_levels();
        trial_level_mv[0] = offset_mv - weight_mv[5];
        for (int k = 0; k < 6; k++)
            for (int trial = 1 << k; trial < 2 << k; trial++)
                trial_level_mv[trial] = trial_level_mv[trial - (1 << k)] + weight_mv[k];
    endtask

    // every code that the search can reach when each decision within the
    // tolerance of the trip point may go either way
    function automatic logic [63:0] ideal_codes(input real tolerance);
        logic [63:0] candidates;
        logic [63:0] next;
        real margin;
        candidates = 64'd1;
        for (int k = 5; k >= 0; k--) begin
            next = '0;
            for (int prefix = 0; prefix < 64; prefix += 2 << k)
                if (candidates[prefix]) begin
                    margin = trial_level_mv[prefix | (1 << k)] - trip_mv;
                    if (margin > -tolerance)
                        next[prefix] = 1'b1;
                    if (margin <= tolerance)
                        next[prefix | (1 << k)] = 1'b1;
                end
            candidates = next;
        end
        ideal_codes = candidates;
    endfunction

    // trim after each rising edge once the search has ended on final
    function automatic int expected_trim(input int edge_index, input int final_code);
        case (edge_index)
            6, 7:    expected_trim = (final_code & 6'b100000) | 6'b010000;
            8:       expected_trim = (final_code & 6'b110000) | 6'b001000;
            9:       expected_trim = (final_code & 6'b111000) | 6'b000100;
            10:      expected_trim = (final_code & 6'b111100) | 6'b000010;
            11:      expected_trim = (final_code & 6'b111110) | 6'b000001;
            default: expected_trim = edge_index <= MSB_TRIAL_EDGE ? 32 : final_code;
        endcase
    endfunction

    // edge at which bit k is decided, on the strobe just before it
    function automatic int decision_edge(input int k);
        decision_edge = k == 5 ? 6 : 12 - k;
    endfunction

    task automatic fail(input string what);
        errors++;
        if (failures < 20)
            $display("%s: %s", name, what);
    endtask

    task automatic start_case(input string case_name);
        name = case_name;
        errors = 0;
        unknown_seen = 1'b0;
    endtask

    task automatic end_case();
        if (unknown_seen)
            fail("unknown output");
        cases++;
        if (errors != 0)
            failures++;
    endtask

    task automatic apply_draw();
        dut.offset_mv = offset_mv;
        for (int k = 0; k < 6; k++)
            dut.dac_weight_mv[k] = weight_mv[k];
        dut.dac_half_mv = half_mv;
        dut.comparator_offset_mv = trip_mv;
        dut.comparator_noise_mv = 0.0;
    endtask

    task automatic nominal_draw(input real offset);
        offset_mv = offset;
        for (int k = 0; k < 6; k++)
            weight_mv[k] = STEP_MV * (1 << k);
        half_mv = HALF_STEP_MV;
        trip_mv = 0.0;
    endtask

    // offset sigma 12 mV, well above the channel's own, so that the draws reach
    // every code and both ends of the range; 10% a unit cell, comparator 1 mV
    task automatic random_draw();
        offset_mv = 1.0e-3 * $dist_normal(seed, 0, 12000);
        for (int k = 0; k < 6; k++)
            weight_mv[k] = STEP_MV * (1 << k) + 1.0e-3 * $dist_normal(seed, 0, $rtoi(113.0 * $sqrt(1 << k)));
        half_mv = HALF_STEP_MV + 1.0e-3 * $dist_normal(seed, 0, 80);
        trip_mv = 1.0e-3 * $dist_normal(seed, 0, 1000);
    endtask

    task automatic check_reset_state(input string when);
        if (trim !== 6'd32 || cal_done !== 1'b0)
            fail($sformatf("%s: trim %0d, cal_done %b with en low", when, trim, cal_done));
    endtask

    task automatic raise_en(input real phase);
        for (int i = 0; i <= TRACE_EDGES; i++) begin
            trim_after[i] = -1;
            done_after[i] = 1'b0;
            level_before[i] = 0.0;
        end
        #(phase);
        apply_draw();
        check_reset_state("before the wake");
        start_edge = edges;
        en = 1'b1;
    endtask

    task automatic wait_edges(input int count);
        while (edges - start_edge < count)
            @(posedge clk_cal);
        #2;
    endtask

    // checks of a wake whose trace is complete
    task automatic check_wake();
        logic [63:0] reachable;
        real tolerance;
        real settling;
        real residual;
        real step;
        real bound;
        int first_done;
        int trial;
        int k;

        code = trim;
        if ($isunknown(trim))
            fail("trim unknown after the search");

        first_done = -1;
        for (int i = TRACE_EDGES; i >= 0; i--)
            if (done_after[i])
                first_done = i;
        if (first_done != DONE_EDGE)
            fail($sformatf("cal_done rose %0d rising edges after en, expected %0d", first_done, DONE_EDGE));
        for (int i = first_done; i <= TRACE_EDGES && first_done >= 0; i++)
            if (!done_after[i])
                fail($sformatf("cal_done fell after edge %0d", i));

        for (int i = 1; i <= TRACE_EDGES; i++)
            if (trim_after[i] != expected_trim(i, code))
                fail($sformatf("trim %0d after edge %0d, expected %0d for final code %0d",
                               trim_after[i], i, expected_trim(i, code), code));

        // each decision against the level that its strobe saw
        tolerance = ROUNDING_MV;
        for (k = 5; k >= 0; k--) begin
            trial = trim_after[decision_edge(k) - 1];
            settling = level_before[decision_edge(k)] - level_mv(trial, 1'b1);
            if (settling < 0.0)
                settling = -settling;
            if (settling > SETTLING_BOUND_MV)
                fail($sformatf("bit %0d decided %.4f mV away from its settled level", k, settling));
            if (settling + ROUNDING_MV > tolerance)
                tolerance = settling + ROUNDING_MV;
            if (code[k] != (level_before[decision_edge(k)] <= trip_mv))
                fail($sformatf("bit %0d is %0d with %.4f mV at the strobe against a trip point of %.4f mV",
                               k, code[k], level_before[decision_edge(k)], trip_mv));
        end

        tabulate_levels();
        reachable = ideal_codes(tolerance);
        if (!reachable[code])
            fail($sformatf("code %0d outside the ideal search's codes %h (offset %.3f mV)",
                           code, reachable, offset_mv));
        if ($countones(reachable) > 1)
            ambiguous++;

        // residual with the half step off, a few cycles after cal_done; the bound
        // is held by the draw's level, which the baseband must match
        residual = level_mv(code, 1'b0);
        if (difference_mv() - residual >= OUTPUT_MATCH_MV || residual - difference_mv() >= OUTPUT_MATCH_MV)
            fail($sformatf("baseband %.4f mV after the search, the draw gives %.4f mV", difference_mv(), residual));
        if (level_mv(0, 1'b1) <= trip_mv && trip_mv < level_mv(63, 1'b1) && code < 63) begin
            step = level_mv(code + 1, 1'b1) - level_mv(code, 1'b1);
            bound = step - half_mv > half_mv ? step - half_mv : half_mv;
            bound += (trip_mv < 0.0 ? -trip_mv : trip_mv) + tolerance;
            if (residual > bound || -residual > bound)
                fail($sformatf("residual %.4f mV outside %.4f mV (code %0d, offset %.3f mV)",
                               residual, bound, code, offset_mv));
        end
    endtask

    task automatic lower_en();
        en = 1'b0;
        #1 check_reset_state("after en fell");
        repeat (2) @(posedge clk_cal);
    endtask

    task automatic calibrate(input real phase);
        raise_en(phase);
        wait_edges(TRACE_EDGES);
        check_wake();
        lower_en();
    endtask

    // en dropped after a number of rising edges, for a pulse without or with clock edges
    task automatic abort_and_restart(input int abort_edge, input real low_ns, input real phase);
        raise_en(phase);
        wait_edges(abort_edge);
        #(PERIOD / 4 - 2);
        en = 1'b0;
        #1 check_reset_state($sformatf("en dropped after edge %0d", abort_edge));
        #(low_ns - 1);
        check_reset_state($sformatf("en held low after edge %0d", abort_edge));
        random_draw();
        calibrate(1.0);
    endtask

    // clock stopped after a number of rising edges at either level
    task automatic missing_clock(input int stop_edge, input bit stop_high, input real phase);
        int held_trim;
        bit held_done;

        if (stop_edge == 0) begin
            if (stop_high)
                @(posedge clk_cal);
            else
                @(negedge clk_cal);
            #1 clock_running = 1'b0;
            raise_en(phase);
        end else begin
            raise_en(phase);
            wait_edges(stop_edge);
            if (!stop_high)
                @(negedge clk_cal);
            #1 clock_running = 1'b0;
        end

        held_trim = trim;
        held_done = cal_done;
        repeat (200) begin
            #(PERIOD / 10);
            if (outputs_unknown())
                unknown_seen = 1'b1;
            if (trim !== held_trim || cal_done !== held_done)
                fail($sformatf("outputs moved with the clock stopped after edge %0d", stop_edge));
        end
        if (stop_edge == 0 && (trim !== 6'd32 || cal_done !== 1'b0))
            fail($sformatf("trim %0d, cal_done %b without a clock", trim, cal_done));
        if (stop_edge < DONE_EDGE && cal_done !== 1'b0)
            fail("cal_done without a clock");

        clock_running = 1'b1;
        wait_edges(TRACE_EDGES);
        check_wake();
        lower_en();
    endtask

    initial begin
        // fewer draws for short runs of the wrapper's own tests
        if ($value$plusargs("draws=%d", draw_count))
            $display("sar: %0d draws", draw_count);

        // en starts unknown, so its first fall resets the flops as at power-up
        #1;
        lower_en();

        // random draws
        for (int i = 0; i < draw_count; i++) begin
            start_case($sformatf("draw %0d", i));
            random_draw();
            calibrate(2.0 + (i * 37) % 495);
            draws++;
            end_case();
        end

        // known offset swept in 0.1 mV steps, nominal DAC and comparator
        for (int step = -400; step <= 400; step++) begin
            start_case($sformatf("sweep %.1f mV", 0.1 * step));
            nominal_draw(0.1 * step);
            calibrate(2.0 + ((step + 400) * 53) % 495);
            end_case();
        end

        // en dropped at every stage of the search, then a full new search
        for (int abort_edge = 0; abort_edge <= TRACE_EDGES; abort_edge++)
            for (int longer = 0; longer < 2; longer++) begin
                start_case($sformatf("en dropped after edge %0d for %s", abort_edge, longer ? "2.3 cycles" : "50 ns"));
                random_draw();
                abort_and_restart(abort_edge, longer ? 2.3 * PERIOD : 50.0, 3.0 + abort_edge * 29);
                end_case();
            end

        // clock missing from en, or stopped in the search, then back
        for (int stop_edge = 0; stop_edge <= DONE_EDGE; stop_edge++)
            for (int high = 0; high < 2; high++) begin
                start_case($sformatf("clock stopped %s after edge %0d", high ? "high" : "low", stop_edge));
                random_draw();
                missing_clock(stop_edge, high, 7.0 + stop_edge * 31);
                end_case();
            end

        $display("sar: %0d wakes with a decision within the settling error of the trip point", ambiguous);
        $display("draws = %0d", draws);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
