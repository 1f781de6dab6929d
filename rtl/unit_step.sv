// Filter update for the +-1 codes

module unit_step (
    input  logic [21:0] integrator,
    input  logic [5:0]  residue,
    input  logic [6:0]  weight,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [1:0]  gear,
    output logic [21:0] plus_integrator,
    output logic [9:0]  plus_fine,
    output logic [5:0]  plus_residue,
    output logic [21:0] minus_integrator,
    output logic [9:0]  minus_fine,
    output logic [5:0]  minus_residue
);

    localparam logic [21:0] INTEGRATOR_MAX = 22'h3fffff;

    logic [14:0]        weight_ki;
    logic [14:0]        weight_kp;
    logic [16:0]        integral;
    logic [16:0]        proportional;
    logic [22:0]        plus_sum;
    logic [17:0]        plus_output;
    logic [5:0]         plus_top;
    logic signed [22:0] minus_sum;
    logic signed [19:0] minus_output;
    logic [5:0]         minus_bottom;

    // Weigh the gains and shift them by the gear (2 and 3 both give 4x)
    assign weight_ki    = 15'(weight) * 15'(ki);
    assign weight_kp    = 15'(weight) * 15'(kp);
    assign integral     = gear == 2'd0 ? {2'd0, weight_ki} : gear == 2'd1 ? {1'b0, weight_ki, 1'b0} : {weight_ki, 2'd0};
    assign proportional = gear == 2'd0 ? {2'd0, weight_kp} : gear == 2'd1 ? {1'b0, weight_kp, 1'b0} : {weight_kp, 2'd0};

    // Step up by +1, where only the upper clamp can apply
    // At the clamp the output is at least the integrator's top, so the code is 1023.
    assign plus_sum        = {1'b0, integrator} + 23'(integral[16:6]);
    assign plus_output     = 18'(({2'd0, integrator} + 24'(integral[16:6]) + 24'(proportional)
                                  + {12'd0, residue, 6'd0}) >> 6);
    assign plus_top        = 6'((12'hfff + 12'(proportional) + {residue, 6'd0}) >> 6);
    assign plus_integrator = plus_sum[22] ? INTEGRATOR_MAX : plus_sum[21:0];
    assign plus_fine       = plus_sum[22] || plus_output[17:16] != 2'd0 ? 10'd1023 : plus_output[15:6];
    assign plus_residue    = plus_sum[22] ? plus_top : plus_output[5:0];

    // Step down by -1, where only the lower clamp can apply
    // The integral rounds toward minus infinity. At the clamp the output is at most
    // 4032/64 LSB, so the code is 0.
    assign minus_sum        = $signed({1'b0, integrator}) - $signed({12'd0, 11'((integral + 17'd63) >> 6)});
    assign minus_output     = 20'(($signed({4'd0, integrator}) - $signed({15'd0, 11'((integral + 17'd63) >> 6)})
                                   - $signed({9'd0, proportional}) + $signed({14'd0, residue, 6'd0})) >>> 6);
    assign minus_bottom     = 6'(({residue, 6'd0} - 12'(proportional)) >> 6);
    assign minus_integrator = minus_sum[22] ? 22'd0 : minus_sum[21:0];
    assign minus_fine       = minus_sum[22] || minus_output[19] ? 10'd0
                            : minus_output[18:16] != 3'd0 ? 10'd1023
                            : minus_output[15:6];
    assign minus_residue    = minus_sum[22] ? minus_bottom : minus_output[5:0];

endmodule
