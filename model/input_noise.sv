// Sampled input-referred noise
`timescale 1ns / 1ps
module input_noise (
    input  logic clk,
    output real  noise
);
    import sdm_parameters::*;

    real sigma;
    integer seed;

    // The sigma is an estimate from .noise of the sampling and integrating networks
    initial begin
        sigma = $sqrt(single("noise_p1_v") ** 2 + single("noise_p2_v") ** 2);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "no noise seed: run with +seed=N");
        noise = 0.0;
    end

    // draw one sample a cycle, in millionths of a sigma
    always @(posedge clk)
        noise <= sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;

endmodule
