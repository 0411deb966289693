`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       en,
    input  logic       clk_cal,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal_done,
    output logic       comp_clk,
    output logic       pre_en,
    output logic       pch
);

    localparam logic [5:0] MID_SCALE = 6'd32;
    localparam logic [1:0] SETTLE_CYCLES = 2'd3;

    logic [1:0] sync;
    logic [1:0] settle;
    logic [5:0] trial;
    logic       strobe;
    logic       precharge;
    logic       hold;

    // enable synchroniser
    always_ff @(posedge clk_cal or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // sequencer and successive approximation
    always_ff @(posedge clk_cal or negedge en)
        if (!en) begin
            settle    <= 2'd0;
            trial     <= 6'd0;
            trim      <= MID_SCALE;
            half      <= 1'b0;
            strobe    <= 1'b0;
            cal_done  <= 1'b0;
            pre_en    <= 1'b0;
            precharge <= 1'b1;
            hold      <= 1'b0;
        end else if (!sync[1]) begin
            pre_en <= sync[0];
        end else if (settle != SETTLE_CYCLES) begin
            settle <= settle + 2'd1;
            if (settle == SETTLE_CYCLES - 2'd1) begin
                trial     <= 6'b100000;
                trim      <= MID_SCALE;
                half      <= 1'b1;
                strobe    <= 1'b1;
                precharge <= 1'b0;
            end
        end else if (hold) begin
            hold   <= 1'b0;
            strobe <= 1'b1;
        end else if (trial != 6'd0) begin
            trim  <= (comp ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;

            // the 16-code step of the second trial gets one more cycle to settle
            if (trial[5]) begin
                hold   <= 1'b1;
                strobe <= 1'b0;
            end
            if (trial[0]) begin
                half   <= 1'b0;
                strobe <= 1'b0;
            end
        end else if (!cal_done) begin
            cal_done <= 1'b1;
            pre_en   <= 1'b0;
        end

    // strobe only changes just after a rising edge, while the inverted clock
    // is already low, so the gate passes whole comparator clock pulses
    assign comp_clk = ~clk_cal & strobe;

    // the precharge follows en without waiting for a clock edge, so the pins
    // start to settle as soon as the bias does
    assign pch = en & precharge;

endmodule
