// Proportional-integral loop filter

module loop_filter (
    input  logic              fb,
    input  logic              rst,
    input  logic [8:0]        low_count,
    input  logic [8:0]        high_count,
    input  logic              all_zeros,
    input  logic              all_ones,
    input  logic              falling_edge,
    input  logic              late,
    input  logic signed [3:0] held,
    input  logic signed [1:0] zeros_step,
    input  logic signed [1:0] ones_step,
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

    localparam logic [21:0] INTEGRATOR_MAX = 22'h3fffff;

    logic [21:0]        integrator_reg;
    logic [9:0]         fine_reg;

    logic [9:0]         kp_geared;
    logic [9:0]         ki_geared;
    logic [16:0]        gain;
    logic               saturated_code;
    logic [8:0]         low_select;
    logic [8:0]         high_select;
    logic               top;
    logic signed [1:0]  cycle_step;
    logic signed [23:0] integrator_base;
    logic signed [25:0] output_base;
    logic [5:0]         residue_base;
    logic signed [23:0] integrator_sum;
    logic signed [19:0] output_sum;
    logic [5:0]         unused_output_fraction;
    logic [5:0]         residue_low;
    logic [5:0]         residue_high;
    logic               below_zero;
    logic               above_max;
    logic [9:0]         fine_linear;
    logic [21:0]        integrator_next;
    logic [9:0]         fine_next;
    logic [5:0]         residue_next;

    logic               unit_code;
    logic               plus_one;
    logic [21:0]        plus_integrator;
    logic [9:0]         plus_fine;
    logic [5:0]         plus_residue;
    logic [21:0]        minus_integrator;
    logic [9:0]         minus_fine;
    logic [5:0]         minus_residue;

    // Use the preset values until the first edge after reset
    // fb is stopped during reset, so the presets are multiplexed in here instead of
    // loaded asynchronously, and every flop keeps a constant reset value.
    assign integrator = sample_valid ? integrator_reg : preset_integrator;
    assign fine       = sample_valid ? fine_reg : preset_fine;

    // Shift the gains by the gear (2 and 3 both give 4x)
    assign kp_geared = gear == 2'd0 ? {2'd0, kp} : gear == 2'd1 ? {1'b0, kp, 1'b0} : {kp, 2'd0};
    assign ki_geared = gear == 2'd0 ? {2'd0, ki} : gear == 2'd1 ? {1'b0, ki, 1'b0} : {ki, 2'd0};
    assign gain      = {1'b0, kp_geared, 6'd0} + {7'd0, ki_geared};

    // Split the total error as e = 2*n - 15 + 32*held
    // n is the count of ones for a linear code. A saturated code takes a fixed n of 0 or 15 and
    // its own step of the cycle count, 16 more of n for each. With the 64ths of a half step and
    // the gear, the integrator moves by e*ki_geared and the output by e*(64*kp_geared + ki_geared),
    // so the part for n = 0 is summed from the registers while the code is still on its way.

    assign integrator_base = $signed({2'd0, integrator_reg}) + 24'(held_product(held, {7'd0, ki_geared}));
    assign output_base     = $signed({4'd0, integrator_reg}) + $signed({14'd0, residue, 6'd0})
                           + 26'(held_product(held, gain));
    assign residue_base    = residue + 6'(held_product(held, {7'd0, kp_geared}));

    // Select the count's multiples of the step 2*gain, and the saturated codes' own
    assign saturated_code = all_zeros || all_ones || falling_edge;
    assign low_select     = saturated_code ? 9'd0 : low_count;
    assign high_select    = saturated_code ? 9'd0 : high_count;
    assign top            = all_ones || (falling_edge && late);
    assign cycle_step     = all_zeros ? zeros_step : all_ones ? ones_step : 2'sd0;

    count_sum #(.WIDTH(24)) integrator_adder (
        .base        (integrator_base),
        .step        ({13'd0, ki_geared, 1'b0}),
        .low_select  (low_select),
        .high_select (high_select),
        .top         (top),
        .cycle_step  (cycle_step),
        .sum         (integrator_sum)
    );

    count_sum #(.WIDTH(26)) output_adder (
        .base        (output_base),
        .step        ({8'd0, gain, 1'b0}),
        .low_select  (low_select),
        .high_select (high_select),
        .top         (top),
        .cycle_step  (cycle_step),
        .sum         ({output_sum, unused_output_fraction})
    );

    // Keep the residue's own sums for a clamped integrator
    // At the lower clamp the output is at most 4032/64 LSB, so the code is 0. At the upper one
    // it is at least the integrator's top, so the code is 1023, and the top's ones borrow one
    // from the residue.
    count_sum #(.WIDTH(6)) low_residue_adder (
        .base        (residue_base),
        .step        ({kp_geared[4:0], 1'b0}),
        .low_select  (low_select),
        .high_select (high_select),
        .top         (top),
        .cycle_step  (cycle_step),
        .sum         (residue_low)
    );

    count_sum #(.WIDTH(6)) high_residue_adder (
        .base        (residue_base - 6'd1),
        .step        ({kp_geared[4:0], 1'b0}),
        .low_select  (low_select),
        .high_select (high_select),
        .top         (top),
        .cycle_step  (cycle_step),
        .sum         (residue_high)
    );

    // Clamp the integrator to its own range, then the code
    assign below_zero  = integrator_sum[23];
    assign above_max   = !integrator_sum[23] && integrator_sum[22];
    assign fine_linear = output_sum[19] ? 10'd0
                       : output_sum[18:16] != 3'd0 ? 10'd1023
                       : output_sum[15:6];

    // Weigh the +-1 codes from the registers
    // A code of 7 or 8 ones with no cycle counted is -1 or +1 half step.
    assign unit_code = !saturated_code && held == 4'sd0
                    && (count_is(low_count, high_count, 7) || count_is(low_count, high_count, 8));
    assign plus_one  = count_is(low_count, high_count, 8);

    unit_step unit (
        .integrator       (integrator_reg),
        .residue          (residue),
        .weight           (weight),
        .kp               (kp),
        .ki               (ki),
        .gear             (gear),
        .plus_integrator  (plus_integrator),
        .plus_fine        (plus_fine),
        .plus_residue     (plus_residue),
        .minus_integrator (minus_integrator),
        .minus_fine       (minus_fine),
        .minus_residue    (minus_residue)
    );

    // Cut the output to the code and feed the cut-off fraction back
    // The residue carries the fraction bits below the code to the next update, so the
    // code follows the output on average. It keeps its low bits when the code clamps.
    always_comb begin
        if (unit_code && plus_one) begin
            integrator_next = plus_integrator;
            fine_next       = plus_fine;
            residue_next    = plus_residue;
        end else if (unit_code) begin
            integrator_next = minus_integrator;
            fine_next       = minus_fine;
            residue_next    = minus_residue;
        end else if (below_zero) begin
            integrator_next = 22'd0;
            fine_next       = 10'd0;
            residue_next    = residue_low;
        end else if (above_max) begin
            integrator_next = INTEGRATOR_MAX;
            fine_next       = 10'd1023;
            residue_next    = residue_high;
        end else begin
            integrator_next = integrator_sum[21:0];
            fine_next       = fine_linear;
            residue_next    = output_sum[5:0];
        end
    end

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
                residue        <= residue_next;
            end
        end
    end

    // Multiply by 32*held - 15 with shifts and adds
    function automatic logic signed [26:0] held_product(input logic [3:0] count, input logic [16:0] value);
        logic signed [26:0] term;
        term = $signed({10'd0, value});
        held_product = (count[0] ? term <<< 5 : 27'sd0) + (count[1] ? term <<< 6 : 27'sd0)
                     + (count[2] ? term <<< 7 : 27'sd0) - (count[3] ? term <<< 8 : 27'sd0)
                     - (term <<< 4) + term;
    endfunction

    function automatic logic count_is(input logic [8:0] low, input logic [8:0] high, input int total);
        count_is = 1'b0;
        for (int i = 0; i < 9; i++) begin
            if (total - i >= 0 && total - i < 9) begin
                count_is = count_is | (low[i] & high[total - i]);
            end
        end
    endfunction

endmodule
