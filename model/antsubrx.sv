`timescale 1ns / 1ps

module antsubrx_model (
    input  logic       en,
    input  logic       clk_cal,
    input  real        lo_mhz,
    input  real        tone_a_v,
    input  real        tone_a_mhz,
    input  real        tone_b_v,
    input  real        tone_b_mhz,
    output logic       cal_done,
    output logic [5:0] trim,
    output real        bb_p,
    output real        bb_n
);

    // per-channel draws, set before en rises; defaults are the nominal tt values
    real offset_mv = 0.0;
    real dac_weight_mv [0:5] = '{1.13, 2.26, 4.52, 9.04, 18.08, 36.16};
    real dac_half_mv = 0.56;
    real comparator_offset_mv = 0.0;
    real comparator_noise_mv = 0.0;
    int  comparator_seed = 1;

    logic half;
    logic comp;
    logic comp_clk;
    logic pre_en;
    logic pch;
    real  target_mv;
    real  signal_v;

    sar_ctrl sar (
        .en(en),
        .clk_cal(clk_cal),
        .comp(comp),
        .trim(trim),
        .half(half),
        .cal_done(cal_done),
        .comp_clk(comp_clk),
        .pre_en(pre_en),
        .pch(pch)
    );

    // output-referred DAC: out rises with the code, the half input lowers it
    function automatic real dac_mv(input logic [5:0] code, input logic half_on);
        dac_mv = half_on ? -dac_half_mv : 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k])
                dac_mv += dac_weight_mv[k];
    endfunction

    // offset_mv is the output at code 32 with the half step on
    always @(en or trim or half)
        target_mv = offset_mv + dac_mv(trim, half) - dac_mv(6'd32, 1'b1);

    antsubrx_rf_model rf (
        .lo_mhz(lo_mhz),
        .tone_a_v(tone_a_v),
        .tone_a_mhz(tone_a_mhz),
        .tone_b_v(tone_b_v),
        .tone_b_mhz(tone_b_mhz),
        .signal_v(signal_v)
    );

    antsubrx_tia_model tia (
        .en(en),
        .sample(comp_clk),
        .target_mv(target_mv),
        .signal_v(signal_v),
        .bb_p(bb_p),
        .bb_n(bb_n)
    );

    antsubrx_comparator_model comparator (
        .clk(comp_clk),
        .enable(pre_en),
        .in_p(bb_p),
        .in_n(bb_n),
        .offset_mv(comparator_offset_mv),
        .noise_mv(comparator_noise_mv),
        .seed(comparator_seed),
        .out(comp)
    );

endmodule
