// Proportional-integral loop filter

module loop_filter (
    input  logic              fb,
    input  logic              rst,
    input  logic signed [4:0] error,
    input  logic              saturated,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [1:0]        gear,
    input  logic              hold,
    input  logic              load,
    input  logic [9:0]        preset_fine,
    input  logic [15:0]       preset_integrator,
    input  logic [7:0]        lock_count,
    output logic [9:0]        fine,
    output logic [15:0]       integrator,
    output logic              locked,
    output logic              sample_valid
);

    localparam logic [21:0] INTEGRATOR_MAX = 22'h3fffff;

    logic [21:0]        integrator_reg;
    logic [9:0]         fine_reg;
    logic [21:0]        integrator_now;
    logic [9:0]         fine_now;
    logic [9:0]         kp_geared;
    logic [9:0]         ki_geared;
    logic signed [15:0] error_wide;
    logic signed [15:0] proportional;
    logic signed [15:0] increment;
    logic signed [23:0] integrator_sum;
    logic [21:0]        integrator_next;
    logic signed [24:0] output_sum;
    logic signed [12:0] output_code;
    logic [9:0]         fine_next;
    logic [7:0]         quiet_cycles;
    logic [4:0]         saturated_cycles;
    logic               quiet;

    // Use the preset values until the first edge after reset
    // fb is stopped during reset, so the presets are multiplexed in here instead of
    // loaded asynchronously, and every flop keeps a constant reset value.
    assign integrator_now = sample_valid ? integrator_reg : {preset_integrator, 6'd0};
    assign fine_now       = sample_valid ? fine_reg : preset_fine;
    assign fine           = fine_now;
    assign integrator     = integrator_now[21:6];

    // Shift both gains by the gear (2 and 3 both give 4x)
    always_comb begin
        case (gear)
            2'd0:    begin kp_geared = {2'd0, kp};       ki_geared = {2'd0, ki};       end
            2'd1:    begin kp_geared = {1'd0, kp, 1'd0}; ki_geared = {1'd0, ki, 1'd0}; end
            default: begin kp_geared = {kp, 2'd0};       ki_geared = {ki, 2'd0};       end
        endcase
    end

    // Scale the error: kp in 1/64 LSB, ki in 1/4096 LSB per half step
    assign error_wide   = 16'(error);
    assign proportional = error_wide * $signed({6'd0, kp_geared});
    assign increment    = error_wide * $signed({6'd0, ki_geared});

    // Integrate and clamp to the integrator's own range
    assign integrator_sum = $signed({2'd0, integrator_now}) + 24'(increment);

    assign integrator_next = integrator_sum < 0 ? 22'd0
                           : integrator_sum > $signed({2'd0, INTEGRATOR_MAX}) ? INTEGRATOR_MAX
                           : integrator_sum[21:0];

    // Add the proportional path, round to whole LSB and clamp
    assign output_sum  = $signed({3'd0, integrator_next}) + 25'(proportional) * 25'sd64 + 25'sd2048;
    assign output_code = 13'(output_sum >>> 12);

    assign fine_next = output_code < 0 ? 10'd0
                     : output_code > 13'sd1023 ? 10'd1023
                     : output_code[9:0];

    // Update the codes once per reference cycle
    // Keep the presets at the first edge after reset. The TDC retimes its first sample
    // out only after the falling edge that follows, and until then q holds its standby
    // zeros, which decode as a saturated early code.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            sample_valid   <= 1'b0;
            integrator_reg <= 22'd0;
            fine_reg       <= 10'd0;
        end else begin
            sample_valid <= 1'b1;
            if (load || !sample_valid) begin
                integrator_reg <= {preset_integrator, 6'd0};
                fine_reg       <= preset_fine;
            end else if (hold) begin
                integrator_reg <= integrator_now;
                fine_reg       <= fine_now;
            end else begin
                integrator_reg <= integrator_next;
                fine_reg       <= fine_next;
            end
        end
    end

    // Count quiet and saturated cycles for lock
    assign quiet = !saturated && (error >= -5'sd3) && (error <= 5'sd3);

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            quiet_cycles     <= 8'd0;
            saturated_cycles <= 5'd0;
            locked           <= 1'b0;
        end else if (sample_valid && !hold) begin
            if (quiet) begin
                if (quiet_cycles != 8'hff) begin
                    quiet_cycles <= quiet_cycles + 8'd1;
                end
                if ({1'b0, quiet_cycles} + 9'd1 >= {1'b0, lock_count}) begin
                    locked <= 1'b1;
                end
            end else begin
                quiet_cycles <= 8'd0;
            end

            if (saturated) begin
                if (saturated_cycles != 5'd16) begin
                    saturated_cycles <= saturated_cycles + 5'd1;
                end
                if (saturated_cycles >= 5'd15) begin
                    locked <= 1'b0;
                end
            end else begin
                saturated_cycles <= 5'd0;
            end
        end
    end

endmodule
