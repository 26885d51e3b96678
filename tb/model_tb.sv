// Modulator model with the controller
`timescale 1ns / 1ps
module model_tb;

    localparam real PERIOD = 10.0;
    localparam real CLKD_DELAY = 7.5;
    localparam real ENABLE_AT = 20.0;
    localparam int MAX_WAIT = 4000;

    logic clk = 1'b0;
    logic clkd = 1'b0;
    logic en;
    logic dout;
    logic cal_ctrl, rst_ctrl, ready, bitstream, saturated;
    logic [5:0] trim_ctrl;
    logic cal, rst;
    logic [5:0] trim;
    real vin = 0.0;

    string mode;
    string input_path;
    string output_path;
    int fixed_code;
    int release_cycles;
    int cycles;
    int input_file;
    int output_file;
    real sample;
    realtime enabled_at;
    realtime ready_at;

    // bench clock, p1 while high, and CLKD in the middle of p2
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

    sdm_model dut (.clk(clk), .en(en), .cal(cal), .rst(rst), .trim(trim), .vin(vin), .dout(dout));
    sdm_ctrl ctrl (.clk(clkd), .en(en), .bias_good(1'b1), .dout(dout), .cal(cal_ctrl), .rst(rst_ctrl), .trim(trim_ctrl),
                   .ready(ready), .bitstream(bitstream), .saturated(saturated));

    // controls from the controller, or held by the bench
    logic fixed = 1'b0;
    logic fixed_rst = 1'b1;
    assign cal = fixed ? 1'b0 : cal_ctrl;
    assign rst = fixed ? fixed_rst : rst_ctrl;
    assign trim = fixed ? 6'(fixed_code) : trim_ctrl;

    // next input sample, applied in p2 so that the model samples it in the next p1
    task automatic next_input();
        if ($fscanf(input_file, "%g", sample) != 1)
            $fatal(1, "input file %0s ran out", input_path);
        vin = sample;
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "run with +mode=calibrate or +mode=fixed");
        if (!$value$plusargs("input=%s", input_path)) $fatal(1, "run with +input=FILE");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "run with +output=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "run with +cycles=N");
        input_file = $fopen(input_path, "r");
        if (input_file == 0) $fatal(1, "cannot open %0s", input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "cannot open %0s", output_path);

        // EN low from the start resets the controller, then enable and wait for READY or release the reset at a fixed code
        en = 1'b0;
        #(ENABLE_AT);
        en = 1'b1;
        enabled_at = $realtime;
        if (mode == "calibrate") begin
            for (int wait_cycles = 0; wait_cycles < MAX_WAIT && !ready; wait_cycles++) @(posedge clkd);
            if (!ready) $fatal(1, "READY not seen within %0d cycles", MAX_WAIT);
            ready_at = $realtime;
            $display("enable_to_ready_ns = %0.3f", ready_at - enabled_at);
            $display("trim_code = %0d", trim_ctrl);
            $display("saturated = %0d", saturated);
            @(negedge clk) next_input();
            for (int index = 0; index < cycles; index++) begin
                @(posedge clkd);
                $fwrite(output_file, "%0d\n", bitstream);
                if (index + 1 < cycles) @(negedge clk) next_input();
            end
        end else if (mode == "fixed") begin
            fixed = 1'b1;
            if (!$value$plusargs("code=%d", fixed_code)) $fatal(1, "run with +code=N");
            if (!$value$plusargs("release=%d", release_cycles)) $fatal(1, "run with +release=N");
            repeat (release_cycles) @(posedge clk);
            @(negedge clk);
            fixed_rst = 1'b0;
            next_input();
            for (int index = 0; index < cycles; index++) begin
                @(posedge clkd);
                $fwrite(output_file, "%0d\n", dout);
                if (index + 1 < cycles) @(negedge clk) next_input();
            end
        end else begin
            $fatal(1, "unknown mode %0s", mode);
        end
        $fclose(output_file);
        $display("cycles_written = %0d", cycles);
        $finish;
    end

endmodule
