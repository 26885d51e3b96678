// Controller around the modulator model
module logic_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 10.0;
    localparam real CLKD_DELAY = 7.5;
    localparam int MAX_WAIT = 4000;
    localparam int RESET_CYCLES = 20;
    localparam logic [10:0] RESET_OUTPUTS = {1'b1, 1'b1, 6'd32, 1'b0, 1'b0, 1'b0};

    logic clk = 1'b1;
    logic clkd = 1'b0;
    logic en;
    logic bias_good = 1'b1;
    logic drop_bias;
    logic dout;
    logic cal, rst, ready, bitstream, saturated;
    logic [5:0] trim;
    real vin;

    int abort_cycle;
    int bit_count;
    int cycle;
    int ready_cycle;
    int cal_cycle;
    int cal_relapses;
    int held_changes;
    int reset_checks;
    int reset_mismatches;
    int retime_mismatches;
    logic [8:0] held_outputs;
    logic previous_dout;
    logic watching = 1'b0;

    // drive the modulator clock, p1 while high, and CLKD in the middle of p2
    always #(PERIOD / 2) clk = !clk;
    initial begin
        #(CLKD_DELAY);
        forever begin
            clkd = 1'b1;
            #(PERIOD / 2);
            clkd = 1'b0;
            #(PERIOD / 2);
        end
    end

    sdm_model model (.clk(clk), .en(en), .cal(cal), .rst(rst), .trim(trim), .vin(vin), .dout(dout));
    sdm_ctrl ctrl (.clk(clkd), .en(en), .bias_good(bias_good), .dout(dout), .cal(cal), .rst(rst), .trim(trim),
                   .ready(ready), .bitstream(bitstream), .saturated(saturated));

    // Compare the retimed bit with the decision one CLKD edge earlier. Both are read as the edge
    // arrives, before the controller's registers update.
    always @(posedge clkd) begin
        if (watching) begin
            if (bitstream !== previous_dout) retime_mismatches++;
            $write("%b", bitstream);
        end
        previous_dout = dout;
    end

    task automatic check_reset();
        logic [10:0] outputs;
        outputs = {cal, rst, trim, ready, bitstream, saturated};
        reset_checks++;
        if (outputs !== RESET_OUTPUTS) begin
            reset_mismatches++;
            $display("outputs %b with EN low, %b expected", outputs, RESET_OUTPUTS);
        end
    endtask

    // Count CLKD edges from EN rising and note when CAL falls and READY rises. Outputs are read
    // 1 ns after each edge, once the controller's registers have updated.
    task automatic calibrate();
        cycle = 0;
        ready_cycle = 0;
        cal_cycle = 0;
        cal_relapses = 0;
        while (ready_cycle == 0 && cycle < MAX_WAIT) begin
            @(posedge clkd);
            cycle++;
            #1;
            if (cal_cycle == 0 && cal === 1'b0) cal_cycle = cycle;
            else if (cal_cycle != 0 && cal !== 1'b0) cal_relapses++;
            if (ready === 1'b1) ready_cycle = cycle;
        end
    endtask

    initial begin
        if (!$value$plusargs("vin=%f", vin)) $fatal(1, "run with +vin=VOLTS");
        if (!$value$plusargs("abort=%d", abort_cycle)) abort_cycle = 0;
        drop_bias = $test$plusargs("drop_bias");
        if (!$value$plusargs("bits=%d", bit_count)) $fatal(1, "run with +bits=N");

        // EN leaves its unknown power-up state low, then rises between CLKD edges
        #1;
        en = 1'b0;
        #52;
        en = 1'b1;

        // drop EN or bias good mid-calibration, check the reset values while it is low, then raise it again
        if (abort_cycle > 0) begin
            repeat (abort_cycle) @(posedge clkd);
            #3;
            if (drop_bias) bias_good = 1'b0;
            else en = 1'b0;
            #0.5;
            check_reset();
            repeat (RESET_CYCLES) begin
                @(posedge clkd);
                #1;
                check_reset();
            end
            #2;
            en = 1'b1;
            bias_good = 1'b1;
        end

        calibrate();
        $display("result code %0d saturated %0d ready_cycle %0d cal_cycle %0d", trim, saturated, ready_cycle,
                 cal_cycle);

        // watch the retimed bitstream while every other output holds still
        held_outputs = {cal, rst, trim, saturated};
        held_changes = 0;
        $write("bits ");
        if (ready_cycle != 0) begin
            watching = 1'b1;
            repeat (bit_count) begin
                @(posedge clkd);
                #1;
                if ({cal, rst, trim, saturated} !== held_outputs || ready !== 1'b1) held_changes++;
            end
            watching = 1'b0;
        end
        $write("\n");
        $display("checks cal_relapses %0d held_changes %0d retime_mismatches %0d reset_checks %0d reset_mismatches %0d",
                 cal_relapses, held_changes, retime_mismatches, reset_checks, reset_mismatches);
        $finish;
    end

endmodule
