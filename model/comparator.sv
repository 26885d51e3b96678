// StrongARM comparator with its SR latch
`timescale 1ns / 1ps
module comparator (
    input  logic clk,
    input  logic hold,
    input  real  u,
    output logic d
);
    import sdm_parameters::*;

    real offset;
    real hysteresis;

    initial begin
        offset = single("comparator_offset_v") / single("vref_v");
        hysteresis = single("comparator_hysteresis_v") / single("vref_v");
        d = 1'b0;
    end

    // decide as p1 rises; the threshold moves against the last decision by the hysteresis
    always @(posedge clk)
        if (hold) d <= 1'b0;
        else d <= (u + offset + (d ? 0.5 * hysteresis : -0.5 * hysteresis)) >= 0.0;

endmodule
