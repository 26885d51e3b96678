// Second-order modulator, real-number model
`timescale 1ns / 1ps
module sdm_model (
    input  logic       clk,
    input  logic       en,
    input  logic       cal,
    input  logic       rst,
    input  logic [5:0] trim,
    input  real        vin,
    output logic       dout
);
    import sdm_parameters::*;

    real vref;
    real wake_ns;
    realtime enabled_at;
    logic awake;
    logic held;
    logic hold;
    logic shorted;
    logic [5:0] code;
    real sampled;
    real x;
    real u1;
    real u2;
    real trim_offset;
    real noise;

    initial begin
        vref = single("vref_v");
        wake_ns = single("wake_s") * 1.0e9;
        awake = 1'b0;
        hold = 1'b1;
        shorted = 1'b1;
        code = 6'd32;
        sampled = 0.0;
    end

    // bias and OTAs come up a wake time after EN rises
    always @(posedge en) enabled_at = $realtime;
    always @(posedge clk)
        awake <= en && ($realtime - enabled_at >= wake_ns);

    // Sample the controls and the input as p1 starts; the comparator decides on the same edge,
    // so it takes the hold before it is registered. The input, the trim offset and the noise
    // are summed in volts and then scaled, so an ideal loop sees vin / vref exactly.
    assign held = !en || !awake || rst;
    always @(posedge clk) begin
        hold <= held;
        shorted <= cal;
        code <= trim;
        sampled <= vin;
    end
    assign x = ((shorted ? 0.0 : sampled) + trim_offset + noise) / vref;

    trimdac dac (.code(code), .offset(trim_offset));
    input_noise kt (.clk(clk), .noise(noise));

    integrator #(.STAGE("1")) first (.clk(clk), .hold(hold), .x(x), .y(dout), .u(u1));
    integrator #(.STAGE("2")) second (.clk(clk), .hold(hold), .x(u1), .y(dout), .u(u2));
    comparator decide (.clk(clk), .hold(held), .u(u2), .d(dout));

endmodule
