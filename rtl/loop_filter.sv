// Proportional-integral loop filter

module loop_filter (
    input  logic              fb,
    input  logic              rst,
    input  logic signed [8:0] error,
    input  logic [2:0]        weight,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [1:0]        gear,
    input  logic              hold,
    input  logic              load,
    input  logic [9:0]        preset_fine,
    input  logic [21:0]       preset_integrator,
    output logic [9:0]        fine,
    output logic [21:0]       integrator,
    output logic              sample_valid
);

    localparam logic signed [23:0] INTEGRATOR_MAX = 24'sh3fffff;

    logic [21:0]        integrator_reg;
    logic [9:0]         fine_reg;
    logic [21:0]        integrator_now;
    logic signed [10:0] weighted;
    logic signed [12:0] geared;
    logic signed [23:0] increment;
    logic signed [23:0] proportional;
    logic signed [23:0] integrator_sum;
    logic [21:0]        integrator_next;
    logic signed [27:0] output_sum;
    logic signed [15:0] output_code;
    logic [9:0]         fine_next;

    // Use the preset values until the first edge after reset
    // fb is stopped during reset, so the presets are multiplexed in here instead of
    // loaded asynchronously, and every flop keeps a constant reset value.
    assign integrator_now = sample_valid ? integrator_reg : preset_integrator;
    assign fine           = sample_valid ? fine_reg : preset_fine;
    assign integrator     = integrator_now;

    // Scale to quarter half steps, with the +-1 codes given their own weight
    always_comb begin
        if (error == 9'sd1) begin
            weighted = $signed({8'd0, weight});
        end else if (error == -9'sd1) begin
            weighted = -$signed({8'd0, weight});
        end else begin
            weighted = {error, 2'b00};
        end
    end

    // Shift by the gear (2 and 3 both give 4x)
    assign geared = gear == 2'd0 ? 13'(weighted)
                  : gear == 2'd1 ? 13'(weighted) <<< 1
                  : 13'(weighted) <<< 2;

    assign increment    = 24'(geared) * $signed({16'd0, ki});
    assign proportional = 24'(geared) * $signed({16'd0, kp});

    // Integrate a quarter of the increment and clamp to the integrator's own range
    assign integrator_sum  = $signed({2'd0, integrator_now}) + (increment >>> 2);
    assign integrator_next = integrator_sum < 24'sd0 ? 22'd0
                           : integrator_sum > INTEGRATOR_MAX ? 22'h3fffff
                           : integrator_sum[21:0];

    // Add the proportional path, round to whole LSB and clamp
    assign output_sum  = $signed({6'd0, integrator_next}) + 28'(proportional) * 28'sd16 + 28'sd2048;
    assign output_code = 16'(output_sum >>> 12);
    assign fine_next   = output_code < 16'sd0 ? 10'd0
                       : output_code > 16'sd1023 ? 10'd1023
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
                integrator_reg <= preset_integrator;
                fine_reg       <= preset_fine;
            end else if (!hold) begin
                integrator_reg <= integrator_next;
                fine_reg       <= fine_next;
            end
        end
    end

endmodule
