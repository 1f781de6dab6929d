// Gain normalisation

module gain_norm (
    input  logic               fb,
    input  logic               rst,
    input  logic               enable,
    input  logic               valid,
    input  logic signed [8:0]  error,
    input  logic               saturated,
    input  logic [21:0]        integrator,
    input  logic [15:0]        alpha,
    input  logic [15:0]        beta,
    input  logic [7:0]         samples,
    input  logic [15:0]        kick,
    output logic               walking,
    output logic [9:0]         walk_fine,
    output logic               done,
    output logic               failed,
    output logic [7:0]         kp,
    output logic [7:0]         ki,
    output logic [6:0]         weight,
    output logic signed [15:0] sum,
    output logic [8:0]         pairs
);

    localparam logic [2:0] WALK   = 3'd0;
    localparam logic [2:0] CHECK  = 3'd1;
    localparam logic [2:0] DIVIDE = 3'd2;
    localparam logic [2:0] WEIGH  = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    localparam logic [7:0] LEG_LIMIT  = 8'd128;
    localparam logic [7:0] WALK_STEP  = 8'd16;
    localparam logic signed [8:0] WALK_LIMIT = 9'sd6;

    logic [2:0]        phase;
    logic              walk_up;
    logic              leg_start;
    logic              last_valid;
    logic              anchored;
    logic signed [7:0] last_sample;
    logic [7:0]        leg_cycles;
    logic [2:0]        bit_index;
    logic [25:0]       kp_remainder;
    logic [25:0]       ki_remainder;

    logic [10:0]        rounded;
    logic [9:0]         centre;
    logic [9:0]         below;
    logic [9:0]         above;
    logic [8:0]         target;
    logic               usable;
    logic               paired;
    logic               counted;
    logic signed [9:0]  difference;
    logic signed [15:0] sum_now;
    logic [8:0]         pairs_now;
    logic signed [15:0] sum_next;
    logic [8:0]         pairs_next;
    logic [7:0]         leg_next;
    logic               reverse;
    logic               walk_failed;
    logic               finished;
    logic [20:0]        divisor;
    logic [25:0]        kp_dividend;
    logic [25:0]        ki_dividend;
    logic [28:0]        trial;
    logic [28:0]        ceiling;
    logic [6:0]         fit_weight;
    logic               weight_ready;

    // Walk about the held integrator's rounded code, 16 LSB either side
    assign rounded = 11'((23'(integrator) + 23'd2048) >> 12);
    assign centre  = rounded > 11'd1023 ? 10'd1023 : rounded[9:0];
    assign below   = centre < 10'(WALK_STEP) ? 10'd0 : centre - 10'(WALK_STEP);
    assign above   = centre > 10'd1023 - 10'(WALK_STEP) ? 10'd1023 : centre + 10'(WALK_STEP);

    // Fit at least 32 pairs
    assign target = samples < 8'd32 ? 9'd32 : {1'b0, samples};

    // Pair a usable sample with the last one, and count the pair once the leg's code has moved
    // The step is signed along the walk, so a code that the jitter flips back and forth
    // adds nothing, and each leg is fitted from its first change of code to its reversal.
    assign usable     = !saturated && !leg_start;
    assign paired     = usable && last_valid;
    assign counted    = paired && anchored;
    assign difference = 10'(error) - 10'(last_sample);
    assign sum_now    = walking ? sum : 16'sd0;
    assign pairs_now  = walking ? pairs : 9'd0;
    assign sum_next   = !counted ? sum_now
                      : walk_up  ? sum_now - 16'(difference)
                      : sum_now + 16'(difference);
    assign pairs_next = pairs_now + {8'd0, counted};
    assign leg_next   = leg_cycles + 8'd1;

    // Walking the code down slows the DCO and makes fb late, so the error rises
    assign reverse     = walk_up ? error <= -WALK_LIMIT : error >= WALK_LIMIT;
    assign walk_failed = saturated || leg_next > LEG_LIMIT;
    assign finished    = walk_failed || (reverse && pairs_next >= target);

    // Divide the rounded targets by 64*sum, from quotient bit 7 down
    // A sum at or below zero fails before its unsigned view is used.
    assign divisor     = {sum[14:0], 6'd0};
    assign kp_dividend = 26'(alpha) * 26'(pairs) + {5'd0, sum[15:0], 5'd0};
    assign ki_dividend = 26'(beta) * 26'(pairs) + {5'd0, sum[15:0], 5'd0};
    assign trial       = 29'(divisor) << bit_index;
    assign ceiling     = {divisor, 8'd0};

    weight_divider divider (
        .clock  (fb),
        .reset  (rst),
        .kick   (kick),
        .kp     (kp),
        .weight (fit_weight),
        .ready  (weight_ready)
    );

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            phase        <= WALK;
            walking      <= 1'b0;
            walk_fine    <= 10'd0;
            done         <= 1'b0;
            failed       <= 1'b0;
            kp           <= 8'd0;
            ki           <= 8'd0;
            weight       <= 7'd64;
            sum          <= 16'sd0;
            pairs        <= 9'd0;
            walk_up      <= 1'b0;
            leg_start    <= 1'b1;
            last_valid   <= 1'b0;
            anchored     <= 1'b0;
            last_sample  <= 8'sd0;
            leg_cycles   <= 8'd0;
            bit_index    <= 3'd0;
            kp_remainder <= 26'd0;
            ki_remainder <= 26'd0;
        end else if (!enable) begin
            // Stand ready to walk down from the next enabled edge
            phase      <= WALK;
            walking    <= 1'b0;
            done       <= 1'b0;
            failed     <= 1'b0;
            walk_up    <= 1'b0;
            leg_start  <= 1'b1;
            last_valid <= 1'b0;
            anchored   <= 1'b0;
            leg_cycles <= 8'd0;
        end else if (valid) begin
            case (phase)
                WALK: begin
                    if (!walking) begin
                        kp <= 8'd0;
                        ki <= 8'd0;
                    end
                    sum         <= sum_next;
                    pairs       <= pairs_next;
                    last_sample <= 8'(error);

                    if (finished) begin
                        walking <= 1'b0;
                        failed  <= walk_failed;
                        phase   <= walk_failed ? FINISH : CHECK;
                    end else begin
                        walking <= 1'b1;
                        if (reverse) begin
                            walk_up    <= !walk_up;
                            walk_fine  <= walk_up ? below : above;
                            leg_start  <= 1'b1;
                            last_valid <= 1'b0;
                            anchored   <= 1'b0;
                            leg_cycles <= 8'd0;
                        end else begin
                            walk_fine  <= walk_up ? above : below;
                            leg_start  <= 1'b0;
                            last_valid <= usable;
                            anchored   <= anchored || (paired && difference != 10'sd0);
                            leg_cycles <= leg_next;
                        end
                    end
                end

                // Reject a sum at or below zero, and a gain above 255 before dividing
                CHECK: begin
                    if (sum <= 16'sd0 || {3'd0, kp_dividend} >= ceiling
                            || {3'd0, ki_dividend} >= ceiling) begin
                        failed <= 1'b1;
                        phase  <= FINISH;
                    end else begin
                        kp_remainder <= kp_dividend;
                        ki_remainder <= ki_dividend;
                        bit_index    <= 3'd7;
                        phase        <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if ({3'd0, kp_remainder} >= trial) begin
                        kp_remainder   <= 26'({3'd0, kp_remainder} - trial);
                        kp[bit_index]  <= 1'b1;
                    end
                    if ({3'd0, ki_remainder} >= trial) begin
                        ki_remainder   <= 26'({3'd0, ki_remainder} - trial);
                        ki[bit_index]  <= 1'b1;
                    end
                    if (bit_index == 3'd0) begin
                        phase <= WEIGH;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end

                // Reject a gain that rounds to 0, then weigh the +-1 codes for the new kp
                WEIGH: begin
                    if (kp == 8'd0 || ki == 8'd0) begin
                        failed <= 1'b1;
                        phase  <= FINISH;
                    end else if (weight_ready) begin
                        weight <= fit_weight;
                        phase  <= FINISH;
                    end
                end

                default: begin
                    done <= 1'b1;
                    if (failed) begin
                        kp <= 8'd0;
                        ki <= 8'd0;
                    end
                end
            endcase
        end
    end

endmodule
