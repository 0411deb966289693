`timescale 1ns / 1ps

module antsubrx_tia_model (
    input  logic en,
    input  logic sample,
    input  real  target_mv,
    input  real  signal_v,
    output real  bb_p,
    output real  bb_n
);

    // closed-loop settling of a DAC step, and the output stage
    real settling_ns = 40.0;
    real common_mode_v = 0.4;
    real cubic_per_v2 = 0.0;
    real limit_v = 1.0;

    // refresh grid while a step settles, and the band at which it counts as settled
    real refresh_ns = 25.0;
    real settled_mv = 1.0e-3;

    real start_mv = 0.0;
    real final_mv = 0.0;
    real start_ns = 0.0;
    real now_mv;
    event step;

    function automatic real settling_mv(input real at_ns);
        settling_mv = final_mv + (start_mv - final_mv) * $exp(-(at_ns - start_ns) / settling_ns);
    endfunction

    function automatic real output_stage(input real linear_v);
        real shaped_v;
        shaped_v = linear_v + cubic_per_v2 * linear_v * linear_v * linear_v;
        if (shaped_v > limit_v)
            shaped_v = limit_v;
        if (shaped_v < -limit_v)
            shaped_v = -limit_v;
        output_stage = shaped_v;
    endfunction

    task automatic refresh;
        real difference_v;
        if (en) begin
            now_mv = settling_mv($realtime);
            difference_v = output_stage(1.0e-3 * now_mv + signal_v);
            bb_p = common_mode_v + difference_v / 2.0;
            bb_n = common_mode_v - difference_v / 2.0;
        end else begin
            bb_p = 0.0;
            bb_n = 0.0;
        end
    endtask

    initial begin
        bb_p = 0.0;
        bb_n = 0.0;
    end

    // power-down pulls both outputs to ground, so a wake starts from zero difference
    always @(en) begin
        start_mv = 0.0;
        final_mv = en ? target_mv : 0.0;
        start_ns = $realtime;
        refresh;
        -> step;
    end

    always @(target_mv) begin
        if (en) begin
            start_mv = settling_mv($realtime);
            final_mv = target_mv;
            start_ns = $realtime;
            refresh;
            -> step;
        end
    end

    always @(signal_v) refresh;
    always @(posedge sample) refresh;

    // grid refresh only while a step is still moving
    initial forever begin
        @(step);
        while (en && ((settling_mv($realtime) - final_mv) > settled_mv
                      || (final_mv - settling_mv($realtime)) > settled_mv)) begin
            #(refresh_ns);
            refresh;
        end
    end

endmodule
