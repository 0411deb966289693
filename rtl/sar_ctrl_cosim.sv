`timescale 1ns / 1ps

// d_cosim connects ports by position, so each direction is one vector
module sar_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [10:0] outputs
);

    logic       en;
    logic       clk_cal;
    logic       comp;
    logic [5:0] trim;
    logic       half;
    logic       cal_done;
    logic       comp_clk;
    logic       pre_en;
    logic       pch;

    assign {en, clk_cal, comp} = inputs;
    assign outputs = {pch, pre_en, comp_clk, cal_done, half, trim};

    sar_ctrl core (.*);

endmodule
