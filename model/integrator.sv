// Switched-capacitor integrator
`timescale 1ns / 1ps
module integrator #(
    parameter string STAGE = "1"
) (
    input  logic clk,
    input  logic hold,
    input  real  x,
    input  logic y,
    output real  u
);
    import sdm_parameters::*;

    real gain;
    real vref;
    real vout[0:MAX_VALUES-1];
    real vin[0:MAX_VALUES-1];
    int transfer_points;
    real step[0:MAX_VALUES-1];
    real error[0:MAX_VALUES-1];
    int settle_points;

    // capacitor ratio, OTA transfer and settling, in units of the reference
    initial begin
        vref = single("vref_v");
        gain = single({"cs", STAGE, "_f"}) / single({"ci", STAGE, "_f"});

        load({"ota", STAGE, "_vout"});
        transfer_points = count;
        for (int index = 0; index < count; index++) vout[index] = values[index] / vref;
        load({"ota", STAGE, "_vin"});
        if (count != transfer_points)
            $fatal(1, "ota%0s_vin holds %0d points and ota%0s_vout %0d", STAGE, count, STAGE, transfer_points);
        if (transfer_points < 2)
            $fatal(1, "ota%0s transfer needs two points at least", STAGE);
        for (int index = 0; index < count; index++) vin[index] = values[index] / vref;
        for (int index = 1; index < transfer_points; index++)
            if (vout[index] <= vout[index-1])
                $fatal(1, "ota%0s_vout must rise", STAGE);

        load({"settle", STAGE, "_out_step_v"});
        settle_points = count;
        for (int index = 0; index < count; index++) step[index] = values[index] / vref;
        load({"settle", STAGE, "_error"});
        if (count != settle_points)
            $fatal(1, "settle%0s_error holds %0d points and settle%0s_out_step_v %0d", STAGE, count, STAGE,
                   settle_points);
        for (int index = 0; index < count; index++) error[index] = values[index];
        for (int index = 1; index < settle_points; index++)
            if (step[index] <= step[index-1])
                $fatal(1, "settle%0s_out_step_v must rise", STAGE);
        u = 0.0;
    end

    // differential input the OTA needs to hold an output, extended beyond the table by its end slopes
    function automatic real input_error(input real output_level);
        int last;
        last = transfer_points - 1;
        if (output_level <= vout[0])
            return vin[0] + (vin[1] - vin[0]) * (output_level - vout[0]) / (vout[1] - vout[0]);
        if (output_level >= vout[last])
            return vin[last] + (vin[last] - vin[last-1]) * (output_level - vout[last]) / (vout[last] - vout[last-1]);
        for (int index = 1; index <= last; index++)
            if (output_level <= vout[index])
                return vin[index-1] + (vin[index] - vin[index-1]) * (output_level - vout[index-1]) / (vout[index] - vout[index-1]);
        return vin[last];
    endfunction

    // fraction of a step left at the end of the integration phase, held flat beyond the table
    function automatic real settling_error(input real size);
        if (settle_points == 0) return 0.0;
        if (size <= step[0]) return error[0];
        if (size >= step[settle_points-1]) return error[settle_points-1];
        for (int index = 1; index < settle_points; index++)
            if (size <= step[index])
                return error[index-1] + (error[index] - error[index-1]) * (size - step[index-1]) / (step[index] - step[index-1]);
        return error[settle_points-1];
    endfunction

    // Integrate in p2. Charge on the summing node gives
    //   u[n+1] = u[n] + a (x - y) + e(u[n]) - (1 + a) e(u[n+1]),
    // with e the OTA input needed to hold its output; it is solved by fixed-point iteration.
    real feedback;
    real target;
    real settled;
    real next;
    always @(negedge clk) begin
        if (hold) begin
            u <= 0.0;
        end else begin
            feedback = y ? 1.0 : -1.0;
            target = u + gain * (x - feedback) + input_error(u);
            next = target;
            for (int iteration = 0; iteration < 8; iteration++)
                next = target - (1.0 + gain) * input_error(next);
            if (next > vout[transfer_points-1]) next = vout[transfer_points-1];
            if (next < vout[0]) next = vout[0];
            settled = next - settling_error(next > u ? next - u : u - next) * (next - u);
            u <= settled;
        end
    end

endmodule
