// Controller reset with the clock held

module ctrl_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int OUTPUT_BITS = 11;
    localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {1'b1, 1'b1, 6'd32, 1'b0, 1'b0, 1'b0};
    localparam int CAL_CYCLES = 600;

    logic clk_low, clk_high;
    logic en_low, en_high;
    logic dout_low, dout_high;
    logic [OUTPUT_BITS-1:0] outputs_low, outputs_high;
    logic [15:0] lfsr;

    sdm_ctrl held_low (
        .clk(clk_low), .en(en_low), .bias_good(1'b1), .dout(dout_low),
        .cal(outputs_low[10]), .rst(outputs_low[9]), .trim(outputs_low[8:3]),
        .ready(outputs_low[2]), .bitstream(outputs_low[1]), .saturated(outputs_low[0]));

    sdm_ctrl held_high (
        .clk(clk_high), .en(en_high), .bias_good(1'b1), .dout(dout_high),
        .cal(outputs_high[10]), .rst(outputs_high[9]), .trim(outputs_high[8:3]),
        .ready(outputs_high[2]), .bitstream(outputs_high[1]), .saturated(outputs_high[0]));

    function automatic int unknown_bits(logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic int stale_bits(logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ((value[i] === 1'b0 || value[i] === 1'b1) && value[i] !== RESET_OUTPUTS[i]) count++;
        return count;
    endfunction

    task automatic report(string phase, string level, logic [OUTPUT_BITS-1:0] value);
        $display("check %s clock_%s unknown %0d stale %0d outputs %b", phase, level,
                 unknown_bits(value), stale_bits(value), value);
    endtask

    // decisions for the running calibration
    always @(posedge clk_low or posedge clk_high) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dout_low <= lfsr[0];
        dout_high <= lfsr[5];
    end

    initial begin
        lfsr = 16'hace1;

        // power-up: clock settles at its level, then EN comes out of the unknown state low
        #1;
        clk_low = 1'b0;
        clk_high = 1'b1;
        #2;
        en_low = 1'b0;
        en_high = 1'b0;
        #50;
        report("powerup", "low", outputs_low);
        report("powerup", "high", outputs_high);

        // start a calibration on both
        #5;
        en_low = 1'b1;
        en_high = 1'b1;
        repeat (2 * CAL_CYCLES) begin
            #5;
            clk_low = ~clk_low;
            clk_high = ~clk_high;
        end
        $display("running trim_low %0d trim_high %0d cal %b%b", outputs_low[8:3], outputs_high[8:3],
                 outputs_low[10], outputs_high[10]);

        // stop both clocks at their level, then drop EN mid-calibration
        #5;
        clk_low = 1'b0;
        clk_high = 1'b1;
        #3;
        en_low = 1'b0;
        en_high = 1'b0;
        #50;
        report("midcal", "low", outputs_low);
        report("midcal", "high", outputs_high);

        // raise EN with the clock still held
        en_low = 1'b1;
        en_high = 1'b1;
        #50;
        report("rearm", "low", outputs_low);
        report("rearm", "high", outputs_high);
        $finish;
    end

endmodule
