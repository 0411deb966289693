`timescale 1ns / 1ps

module sar_ctrl_tb;

    // offsets in units of 0.1 mV, one trim step is 2 mV
    localparam int STEP = 20;
    localparam int HALF_STEP = STEP / 2;
    localparam int OFFSET_MIN = -660;
    localparam int OFFSET_MAX = 660;
    localparam real PERIOD = 500.0;
    localparam real DONE_LATEST = 13 * PERIOD;
    localparam real DONE_EARLIEST = 12 * PERIOD;

    logic       en;
    logic       clk_cal = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] trim;
    logic       half;
    logic       cal_done;
    logic       comp_clk;
    logic       pre_en;
    logic       pch;

    int offset;
    int passed = 0;
    int failed = 0;
    int strobes;
    int strobes_late;
    int strobes_unarmed;
    int strobes_precharged;
    real precharge_end;
    real first_strobe;
    int errors;
    int count = 0;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk_cal = ~clk_cal;

    function automatic int output_level(int code, logic half_on, int input_offset);
        return input_offset + (code - 32) * STEP - (half_on ? HALF_STEP : 0);
    endfunction

    // ideal comparator, decides on the rising edge of its clock and holds
    always @(posedge comp_clk) begin
        comp <= output_level(trim, half, offset) > 0;
        strobes++;
        if (cal_done) strobes_late++;
        if (!pre_en || !half) strobes_unarmed++;
        if (pch) strobes_precharged++;
        if (strobes == 1) first_strobe = $realtime;
    end

    always @(negedge pch) precharge_end = $realtime;

    // largest code whose half-step shifted output is not above zero
    function automatic int expected_code(int input_offset);
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (output_level(code, 1'b1, input_offset) <= 0) best = code;
        return best;
    endfunction

    task automatic check(bit condition, string what);
        if (!condition) begin
            errors++;
            if (failed < 20) $display("offset %0d: %s", offset, what);
        end
    endtask

    task automatic check_reset();
        check(trim == 6'd32 && half == 1'b0 && cal_done == 1'b0 && pre_en == 1'b0 && comp_clk == 1'b0 &&
              pch == 1'b0,
              $sformatf("reset state trim=%0d half=%b cal_done=%b pre_en=%b comp_clk=%b pch=%b",
                        trim, half, cal_done, pre_en, comp_clk, pch));
    endtask

    task automatic calibrate(real phase, bit abort);
        real start;
        real done_time;
        int residual;
        int expected;

        en = 1'b0;
        #1 check_reset();
        repeat (2) @(posedge clk_cal);
        check_reset();

        // move en off the clock edges, over every phase
        #(phase);
        strobes = 0;
        strobes_late = 0;
        strobes_unarmed = 0;
        strobes_precharged = 0;
        en = 1'b1;
        start = $realtime;
        #1 check(pch === 1'b1, "pch not high right after en");

        if (abort) begin
            repeat (8) @(posedge clk_cal);
            #(PERIOD / 4) en = 1'b0;
            #1 check_reset();
            @(posedge clk_cal);
            #(phase) en = 1'b1;
            start = $realtime;
            strobes = 0;
            #1 check(pch === 1'b1, "pch not high right after en");
        end

        fork
            @(posedge cal_done);
            #(2 * DONE_LATEST);
        join_any
        disable fork;
        done_time = $realtime - start;
        #1;
        check(cal_done === 1'b1, "cal_done never rose");
        check(done_time > DONE_EARLIEST && done_time <= DONE_LATEST,
              $sformatf("cal_done %.1f ns after en", done_time));
        check(strobes == 6, $sformatf("%0d comparator clocks", strobes));
        check(strobes_unarmed == 0, "comparator clocked with pre_en or half low");
        check(half == 1'b0 && pre_en == 1'b0 && pch == 1'b0, "half, pre_en or pch high after cal_done");
        check(strobes_precharged == 0, "comparator clocked during the precharge");
        check(first_strobe - precharge_end > 0 && first_strobe - precharge_end <= PERIOD / 2,
              $sformatf("pch fell %.1f ns before the first strobe", first_strobe - precharge_end));

        expected = expected_code(offset);
        residual = output_level(trim, 1'b0, offset);
        check(trim == expected, $sformatf("trim %0d, expected %0d", trim, expected));
        if (offset > -31 * STEP - HALF_STEP && offset <= 32 * STEP + HALF_STEP)
            check(residual > -HALF_STEP && residual <= HALF_STEP,
                  $sformatf("residual %0d outside half a step", residual));

        // code and flags hold while en stays high
        repeat (4) @(negedge clk_cal);
        check(trim == expected && cal_done == 1'b1 && pch == 1'b0, "code, cal_done or pch moved after calibration");
        check(strobes_late == 0, "comparator clocked after calibration");
    endtask

    // en starts unknown, so its first fall resets the flops as at power-up
    initial begin
        #1;
        for (offset = OFFSET_MIN; offset <= OFFSET_MAX; offset++) begin
            errors = 0;
            calibrate(1.0 + (count * 37) % 497, count % 10 == 3);
            if (errors == 0) passed++;
            else failed++;
            count++;
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
