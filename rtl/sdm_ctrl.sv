// Wake and offset trim controller
module sdm_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_good,
    input  logic       dout,
    output logic       cal,
    output logic       rst,
    output logic [5:0] trim,
    output logic       ready,
    output logic       bitstream,
    output logic       saturated
);

    localparam int WAKE_CYCLES = 128;
    localparam int SETTLE_CYCLES = 16;
    localparam int HALF_WINDOW = 128;
    localparam int SUM_CYCLES = 2 * HALF_WINDOW - 1;
    localparam int READY_DELAY = 8;
    localparam logic [5:0] CENTRE_CODE = 6'd32;

    typedef enum logic [2:0] {WAKE, SETTLE, SUM, HOLD, RUN} state_t;

    logic [1:0] sync;
    logic enabled;
    logic reset_n;
    state_t state;
    logic [7:0] count;
    logic [2:0] trial_bit;
    logic [5:0] code;
    logic signed [15:0] sum;
    logic signed [15:0] kept_sum;
    logic signed [15:0] rejected_sum;
    logic kept_present;
    logic rejected_present;

    // EN low or a dead bias core resets at once; the release waits two clock edges
    assign enabled = en & bias_good;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // The sums take the retimed decision, so that the comparator's output only reaches one
    // register within the clock period; each tap weighs the decision of the cycle before.

    // triangular sinc2 weight of the current tap
    logic [8:0] weight;
    logic signed [15:0] sum_next;
    assign weight = (count < HALF_WINDOW) ? 9'(count) + 9'd1 : 9'(SUM_CYCLES) - 9'(count);
    assign sum_next = bitstream ? sum + 16'(signed'({1'b0, weight})) : sum - 16'(signed'({1'b0, weight}));

    // When every earlier trial was rejected, the last trial measures code 0 instead of code 1.
    // Code 0 is otherwise never measured, so an offset just inside the low end of the range
    // could not be told from one beyond it.
    logic floor_trial;
    assign floor_trial = trial_bit == 3'd0 && code == 6'd0;

    // decision of the running trial
    logic keep;
    logic [5:0] code_next;
    logic signed [15:0] kept_sum_next;
    logic signed [15:0] rejected_sum_next;
    logic kept_present_next;
    logic rejected_present_next;
    // The last tap weighs 1, so the sum after it is positive exactly when the registered sum is
    // at least 0 (decision high) or at least 2 (decision low). This keeps the adder out of the
    // path to the next trial code.
    assign keep = bitstream ? !sum[15] : (!sum[15] && sum > 16'sd1);
    assign code_next = keep && !floor_trial ? (code | (6'd1 << trial_bit)) : code;
    assign kept_sum_next = keep ? sum_next : kept_sum;
    assign rejected_sum_next = keep ? rejected_sum : sum_next;
    assign kept_present_next = kept_present | keep;
    assign rejected_present_next = rejected_present | !keep;

    // Code 0 kept after code 2 was rejected leaves code 1 unmeasured between them. With its sum
    // taken as the mean of theirs, code 0 wins where 3 S0 + S2 <= 0 and code 2 where S0 + 3 S2 > 0.
    // Both sums are in registers by then: S0 is the kept sum and S2 the rejected one.
    logic floor_measured;
    logic signed [17:0] floor_low;
    logic signed [17:0] floor_high;
    assign floor_low = (18'(kept_sum) <<< 1) + 18'(kept_sum) + 18'(rejected_sum);
    assign floor_high = (18'(rejected_sum) <<< 1) + 18'(rejected_sum) + 18'(kept_sum);

    // The bracket is settled in two steps after the last trial, while CAL is already open, so
    // that no sum passes through the compares and the trim code in one clock period.
    logic [1:0] floor_code;
    logic lower_wins;
    logic [5:0] final_code;
    always_comb begin
        if (!kept_present) final_code = 6'd0;
        else if (!rejected_present) final_code = 6'd63;
        else if (floor_measured) final_code = 6'(floor_code);
        else if (lower_wins) final_code = code;
        else final_code = code + 6'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAKE;
            count <= '0;
            trial_bit <= 3'd5;
            code <= '0;
            sum <= '0;
            kept_sum <= '0;
            rejected_sum <= '0;
            kept_present <= 1'b0;
            rejected_present <= 1'b0;
            floor_measured <= 1'b0;
            floor_code <= '0;
            lower_wins <= 1'b0;
            cal <= 1'b1;
            rst <= 1'b1;
            trim <= CENTRE_CODE;
            ready <= 1'b0;
            saturated <= 1'b0;
        end else begin
            case (state)
                // integrators held in reset while the bias and OTAs settle
                WAKE: begin
                    count <= count + 8'd1;
                    if (count == 8'(WAKE_CYCLES - 1)) begin
                        rst <= 1'b0;
                        trim <= CENTRE_CODE;
                        count <= '0;
                        state <= SETTLE;
                    end
                end

                // loop settles on the trial code
                SETTLE: begin
                    count <= count + 8'd1;
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        sum <= '0;
                        count <= '0;
                        state <= SUM;
                    end
                end

                // weigh the decisions, then keep or reject the trial bit
                SUM: begin
                    sum <= sum_next;
                    count <= count + 8'd1;
                    if (count == 8'(SUM_CYCLES - 1)) begin
                        code <= code_next;
                        kept_sum <= kept_sum_next;
                        rejected_sum <= rejected_sum_next;
                        kept_present <= kept_present_next;
                        rejected_present <= rejected_present_next;
                        count <= '0;
                        if (trial_bit == 3'd0) begin
                            floor_measured <= floor_trial;
                            cal <= 1'b0;
                            state <= HOLD;
                        end else begin
                            if (trial_bit == 3'd1 && code_next == 6'd0) trim <= 6'd0;
                            else trim <= code_next | (6'd1 << (trial_bit - 3'd1));
                            trial_bit <= trial_bit - 3'd1;
                            state <= SETTLE;
                        end
                    end
                end

                // input reconnected; settle the bracket, then flag the bitstream once the loop has recovered
                HOLD: begin
                    count <= count + 8'd1;
                    if (count == 8'd0) begin
                        floor_code <= floor_low <= 0 ? 2'd0 : floor_high > 0 ? 2'd2 : 2'd1;
                        lower_wins <= kept_sum <= -rejected_sum;
                    end
                    if (count == 8'd1) begin
                        trim <= final_code;
                        saturated <= !kept_present || !rejected_present;
                    end
                    if (count == 8'(READY_DELAY - 1)) begin
                        ready <= 1'b1;
                        state <= RUN;
                    end
                end

                RUN: ;

                // an unused state restarts the wake
                default: begin
                    state <= WAKE;
                    count <= '0;
                    cal <= 1'b1;
                    rst <= 1'b1;
                    trim <= CENTRE_CODE;
                    ready <= 1'b0;
                end
            endcase
        end
    end

    // retimed decision
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) bitstream <= 1'b0;
        else bitstream <= dout;

endmodule
