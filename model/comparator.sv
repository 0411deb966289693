`timescale 1ns / 1ps

module antsubrx_comparator_model (
    input  logic clk,
    input  logic enable,
    input  real  in_p,
    input  real  in_n,
    input  real  offset_mv,
    input  real  noise_mv,
    input  int   seed,
    output logic out
);

    // the StrongARM resolves about a nanosecond after its clock edge, which also
    // lets the baseband model refresh its outputs at that edge first
    localparam real DECISION_NS = 1.0;

    int   noise_state;
    logic seeded = 1'b0;
    real  noise_sample_mv;

    initial out = 1'b0;

    // noise is an integer draw in microvolts of a unit normal scaled by noise_mv
    always @(posedge clk) begin
        if (!seeded) begin
            noise_state = seed;
            seeded = 1'b1;
        end
        noise_sample_mv = noise_mv * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
        #(DECISION_NS);
        if (enable)
            out = (1.0e3 * (in_p - in_n) + noise_sample_mv > offset_mv);
    end

    // a new seed reseeds the noise at the next decision
    always @(seed) seeded = 1'b0;

endmodule
