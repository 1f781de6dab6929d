// Gain normalisation

module gain_norm (
    input  logic              fb,
    input  logic              rst,
    input  logic              enable,
    input  logic              valid,
    input  logic signed [8:0] error,
    input  logic              saturated,
    input  logic [21:0]       integrator,
    input  logic [15:0]       alpha,
    input  logic [15:0]       beta,
    input  logic [7:0]        samples,
    output logic              walking,
    output logic [9:0]        walk_fine,
    output logic              done,
    output logic              failed,
    output logic [7:0]        kp,
    output logic [7:0]        ki,
    output logic [15:0]       sum,
    output logic [7:0]        pairs
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] WALK   = 2'd1;
    localparam logic [1:0] DIVIDE = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    logic [1:0]        phase;
    logic              down;
    logic              first;
    logic              have_previous;
    logic signed [8:0] previous;
    logic [7:0]        leg_cycles;
    logic [4:0]        bit_count;
    logic [23:0]       kp_quotient;
    logic [23:0]       ki_quotient;
    logic [22:0]       kp_remainder;
    logic [22:0]       ki_remainder;

    logic [10:0]       centre;
    logic [9:0]        below;
    logic [9:0]        above;
    logic [7:0]        target;
    logic signed [9:0] difference;
    logic [15:0]       step;
    logic              paired;
    logic [15:0]       sum_next;
    logic [7:0]        pairs_next;
    logic              reverse;
    logic [21:0]       divisor;
    logic [23:0]       kp_dividend;
    logic [23:0]       ki_dividend;
    logic [23:0]       kp_trial;
    logic [23:0]       ki_trial;
    logic              kp_fits;
    logic              ki_fits;

    // Walk about the held integrator's code, 16 LSB either side
    assign centre = 11'((integrator + 22'd2048) >> 12);
    assign below  = centre < 11'd16 ? 10'd0 : 10'(centre - 11'd16);
    assign above  = centre > 11'd1007 ? 10'd1023 : 10'(centre + 11'd16);

    // Fit at least 32 pairs
    assign target = samples < 8'd32 ? 8'd32 : samples;

    // Add the step of this sample to the fit when it and the last are both valid
    assign difference = 10'(error) - 10'(previous);
    assign step       = difference < 10'sd0 ? 16'(-difference) : 16'(difference);
    assign paired     = !first && have_previous;
    assign sum_next   = paired ? sum + step : sum;
    assign pairs_next = paired ? pairs + 8'd1 : pairs;
    assign reverse    = down ? error <= -9'sd6 : error >= 9'sd6;

    // Divide the targets by 64*sum, one quotient bit a cycle
    assign divisor     = {sum, 6'd0};
    assign kp_dividend = 24'(alpha) * 24'(pairs);
    assign ki_dividend = 24'(beta) * 24'(pairs);
    assign kp_trial    = {kp_remainder, kp_quotient[23]};
    assign ki_trial    = {ki_remainder, ki_quotient[23]};
    assign kp_fits     = kp_trial >= 24'(divisor);
    assign ki_fits     = ki_trial >= 24'(divisor);

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            phase         <= IDLE;
            walking       <= 1'b0;
            walk_fine     <= 10'd0;
            done          <= 1'b0;
            failed        <= 1'b0;
            kp            <= 8'd0;
            ki            <= 8'd0;
            sum           <= 16'd0;
            pairs         <= 8'd0;
            down          <= 1'b1;
            first         <= 1'b1;
            have_previous <= 1'b0;
            previous      <= 9'sd0;
            leg_cycles    <= 8'd0;
            bit_count     <= 5'd0;
            kp_quotient   <= 24'd0;
            ki_quotient   <= 24'd0;
            kp_remainder  <= 23'd0;
            ki_remainder  <= 23'd0;
        end else if (!enable) begin
            phase   <= IDLE;
            walking <= 1'b0;
            done    <= 1'b0;
            failed  <= 1'b0;
        end else if (valid) begin
            case (phase)
                // Start walking down, ignoring this sample
                IDLE: begin
                    phase         <= WALK;
                    walking       <= 1'b1;
                    walk_fine     <= below;
                    down          <= 1'b1;
                    first         <= 1'b1;
                    have_previous <= 1'b0;
                    leg_cycles    <= 8'd0;
                    sum           <= 16'd0;
                    pairs         <= 8'd0;
                    kp            <= 8'd0;
                    ki            <= 8'd0;
                end

                WALK: begin
                    if (saturated) begin
                        walking <= 1'b0;
                        failed  <= 1'b1;
                        phase   <= FINISH;
                    end else begin
                        sum           <= sum_next;
                        pairs         <= pairs_next;
                        previous      <= error;
                        have_previous <= !first;
                        first         <= 1'b0;

                        if (pairs_next == target) begin
                            walking <= 1'b0;
                            phase   <= DIVIDE;
                            bit_count <= 5'd0;
                        end else if (reverse) begin
                            down       <= !down;
                            walk_fine  <= down ? above : below;
                            first      <= 1'b1;
                            leg_cycles <= 8'd0;
                        end else if (leg_cycles == 8'd127) begin
                            walking <= 1'b0;
                            failed  <= 1'b1;
                            phase   <= FINISH;
                        end else begin
                            leg_cycles <= leg_cycles + 8'd1;
                        end
                    end
                end

                DIVIDE: begin
                    if (bit_count == 5'd0) begin
                        if (sum == 16'd0) begin
                            failed <= 1'b1;
                            phase  <= FINISH;
                        end
                        kp_quotient  <= kp_dividend;
                        ki_quotient  <= ki_dividend;
                        kp_remainder <= 23'd0;
                        ki_remainder <= 23'd0;
                        bit_count    <= 5'd1;
                    end else if (bit_count != 5'd25) begin
                        kp_remainder <= kp_fits ? 23'(kp_trial - 24'(divisor)) : kp_trial[22:0];
                        ki_remainder <= ki_fits ? 23'(ki_trial - 24'(divisor)) : ki_trial[22:0];
                        kp_quotient  <= {kp_quotient[22:0], kp_fits};
                        ki_quotient  <= {ki_quotient[22:0], ki_fits};
                        bit_count    <= bit_count + 5'd1;
                    end else begin
                        // Reject a gain that rounds to 0 or does not fit its field
                        if (kp_quotient == 24'd0 || kp_quotient > 24'd255
                                || ki_quotient == 24'd0 || ki_quotient > 24'd255) begin
                            failed <= 1'b1;
                        end else begin
                            kp <= kp_quotient[7:0];
                            ki <= ki_quotient[7:0];
                        end
                        phase <= FINISH;
                    end
                end

                default: begin
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
