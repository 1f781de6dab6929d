// Proportional-integral loop filter

module loop_filter (
    input  logic              fb,
    input  logic              rst,
    input  logic signed [8:0] error,
    input  logic [6:0]        weight,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [1:0]        gear,
    input  logic              hold,
    input  logic              load,
    input  logic [9:0]        preset_fine,
    input  logic [21:0]       preset_integrator,
    output logic [9:0]        fine,
    output logic [21:0]       integrator,
    output logic [5:0]        residue,
    output logic              sample_valid
);

    localparam logic signed [23:0] INTEGRATOR_MAX = 24'sh3fffff;

    logic [21:0]        integrator_reg;
    logic [9:0]         fine_reg;
    logic [21:0]        integrator_now;
    logic signed [15:0] weighted;
    logic signed [16:0] geared;
    logic signed [24:0] increment;
    logic signed [24:0] proportional;
    logic signed [23:0] integrator_sum;
    logic [21:0]        integrator_next;
    logic signed [25:0] output_sum;
    logic signed [19:0] output_sixths;
    logic signed [20:0] modulated;
    logic signed [14:0] output_code;
    logic [9:0]         fine_next;

    // Use the preset values until the first edge after reset
    // fb is stopped during reset, so the presets are multiplexed in here instead of
    // loaded asynchronously, and every flop keeps a constant reset value.
    assign integrator_now = sample_valid ? integrator_reg : preset_integrator;
    assign fine           = sample_valid ? fine_reg : preset_fine;
    assign integrator     = integrator_now;

    // Scale to 64ths of a half step, with the +-1 codes given their own weight
    always_comb begin
        if (error == 9'sd1) begin
            weighted = $signed({9'd0, weight});
        end else if (error == -9'sd1) begin
            weighted = -$signed({9'd0, weight});
        end else begin
            weighted = {error[8], error, 6'd0};
        end
    end

    // Shift by the gear (2 and 3 both give 4x)
    assign geared = gear == 2'd0 ? 17'(weighted)
                  : gear == 2'd1 ? 17'(weighted) <<< 1
                  : 17'(weighted) <<< 2;

    assign increment    = 25'(geared) * $signed({17'd0, ki});
    assign proportional = 25'(geared) * $signed({17'd0, kp});

    // Integrate 1/64 of the increment and clamp to the integrator's own range
    assign integrator_sum  = $signed({2'd0, integrator_now}) + 24'(increment >>> 6);
    assign integrator_next = integrator_sum < 24'sd0 ? 22'd0
                           : integrator_sum > INTEGRATOR_MAX ? 22'h3fffff
                           : integrator_sum[21:0];

    // Cut the output to 1/64 LSB and feed the cut-off fraction back
    // The residue carries the fraction bits below the code to the next update, so the
    // code follows the output on average. It keeps its low bits when the code clamps.
    assign output_sum    = $signed({4'd0, integrator_next}) + 26'(proportional);
    assign output_sixths = 20'(output_sum >>> 6);
    assign modulated     = 21'(output_sixths) + $signed({15'd0, residue});
    assign output_code   = 15'(modulated >>> 6);
    assign fine_next     = output_code < 15'sd0 ? 10'd0
                         : output_code > 15'sd1023 ? 10'd1023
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
            residue        <= 6'd0;
        end else begin
            sample_valid <= 1'b1;
            if (load || !sample_valid) begin
                integrator_reg <= preset_integrator;
                fine_reg       <= preset_fine;
                residue        <= 6'd0;
            end else if (!hold) begin
                integrator_reg <= integrator_next;
                fine_reg       <= fine_next;
                residue        <= modulated[5:0];
            end
        end
    end

endmodule
