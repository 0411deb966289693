`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 500.0;

    logic       en;
    logic       clk_cal = 1'b0;
    logic       comp;
    logic [5:0] trim;
    logic       half;
    logic       cal_done;
    logic       comp_clk;
    logic       pre_en;
    logic       pch;

    logic [10:0] unknown = '0;
    logic [7:0] pattern = 8'hb5;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk_cal = ~clk_cal;

    // comparator stand-in: unknown until its first clock, then a fixed sequence
    always @(posedge comp_clk) begin
        comp <= pattern[0];
        pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    end

    task automatic sample_outputs();
        logic [10:0] outputs;
        outputs = {pch, pre_en, comp_clk, cal_done, half, trim};
        for (int i = 0; i < 11; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    // sample both clock phases, away from the edges
    task automatic watch(int cycles);
        repeat (cycles) begin
            @(posedge clk_cal) #(PERIOD / 4) sample_outputs();
            @(negedge clk_cal) #(PERIOD / 4) sample_outputs();
        end
    endtask

    initial begin
        comp = 1'bx;

        // reset from power-up
        #10 en = 1'b0;
        #1 sample_outputs();
        @(posedge clk_cal);
        watch(4);

        // released, then reset again in the middle of the search
        #60 en = 1'b1;
        watch(8);
        #20 en = 1'b0;
        #1 sample_outputs();
        comp = 1'bx;
        watch(4);

        // full calibration after the second reset
        #60 en = 1'b1;
        watch(14);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
