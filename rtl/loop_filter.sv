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
    logic signed [23:0] integrator_base;
    logic signed [25:0] output_base;
    logic [5:0]         residue_base;
    localparam int COUNTS = 18;  // counts of ones from -1 to 16, at index count + 1

    logic [16:0]        total;
    logic [COUNTS-1:0]  pick;
    logic               unit_ready;
    logic [21:0]        integrator_next;
    logic [9:0]         fine_next;
    logic [5:0]         residue_next;
    logic [21:0]        plus_integrator;
    logic [9:0]         plus_fine;
    logic [5:0]         plus_residue;
    logic [21:0]        minus_integrator;
    logic [9:0]         minus_fine;
    logic [5:0]         minus_residue;
    logic [21:0]        integrator_candidate [COUNTS];
    logic [9:0]         fine_candidate [COUNTS];
    logic [5:0]         residue_candidate [COUNTS];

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
    // its own step of the cycle count, 16 more of n for each, so n runs from -1 to 16. With the
    // 64ths of a half step and the gear, the integrator moves by e*ki_geared and the output by
    // e*(64*kp_geared + ki_geared). The part for n = 0 is summed from the registers.
    assign integrator_base = $signed({2'd0, integrator_reg}) + 24'(held_product(held, {7'd0, ki_geared}));
    assign output_base     = $signed({4'd0, integrator_reg}) + $signed({14'd0, residue, 6'd0})
                           + 26'(held_product(held, gain));
    assign residue_base    = residue + 6'(held_product(held, {7'd0, kp_geared}));

    // Weigh the +-1 codes, 7 and 8 ones with no cycle counted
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
    assign unit_ready = held == 4'sd0;

    // Work out the update for every count from the registers
    // The code arrives half a period of fb before the edge, too late for a sum, so each count's
    // update is ready beforehand and the code only selects one.
    for (genvar index = 0; index < COUNTS; index++) begin : counts
        localparam int COUNT = index - 1;

        logic signed [23:0] integrator_sum;
        // The output's six fraction bits below the residue only carry into it
        /* verilator lint_off UNUSEDSIGNAL */
        logic signed [25:0] output_sum;
        /* verilator lint_on UNUSEDSIGNAL */
        logic [5:0]         residue_low;
        logic [5:0]         residue_high;
        logic               below_zero;
        logic               above_max;
        logic [9:0]         fine_linear;

        assign integrator_sum = integrator_base + 24'(COUNT) * 24'({ki_geared, 1'b0});
        assign output_sum     = output_base + 26'(COUNT) * 26'({gain, 1'b0});
        assign residue_low    = residue_base + 6'(COUNT) * {kp_geared[4:0], 1'b0};
        assign residue_high   = residue_low - 6'd1;

        // Clamp the integrator to its own range, then the code
        // At the lower clamp the output is at most 4032/64 LSB, so the code is 0. At the upper
        // one it is at least the integrator's top, so the code is 1023, and the top's ones
        // borrow one from the residue.
        assign below_zero  = integrator_sum[23];
        assign above_max   = !integrator_sum[23] && integrator_sum[22];
        assign fine_linear = output_sum[25] ? 10'd0
                           : output_sum[24:22] != 3'd0 ? 10'd1023
                           : output_sum[21:12];

        if (COUNT == 7 || COUNT == 8) begin : unit_count
            always_comb begin
                if (unit_ready) begin
                    integrator_candidate[index] = COUNT == 8 ? plus_integrator : minus_integrator;
                    fine_candidate[index]       = COUNT == 8 ? plus_fine : minus_fine;
                    residue_candidate[index]    = COUNT == 8 ? plus_residue : minus_residue;
                end else begin
                    integrator_candidate[index] = below_zero ? 22'd0 : above_max ? INTEGRATOR_MAX : integrator_sum[21:0];
                    fine_candidate[index]       = below_zero ? 10'd0 : above_max ? 10'd1023 : fine_linear;
                    residue_candidate[index]    = below_zero ? residue_low : above_max ? residue_high : output_sum[11:6];
                end
            end
        end else begin : other_count
            assign integrator_candidate[index] = below_zero ? 22'd0 : above_max ? INTEGRATOR_MAX : integrator_sum[21:0];
            assign fine_candidate[index]       = below_zero ? 10'd0 : above_max ? 10'd1023 : fine_linear;
            assign residue_candidate[index]    = below_zero ? residue_low : above_max ? residue_high : output_sum[11:6];
        end
    end

    // Pick the count of the code
    // A linear code's count is the sum of its halves' one-hot counts. A saturated code's
    // count comes from its kind and the registers' cycle steps, so exactly one count is picked.
    always_comb begin
        total = 17'd0;
        for (int i = 0; i < 9; i++) begin
            for (int j = 0; j < 9; j++) begin
                total[i + j] = total[i + j] | (low_count[i] & high_count[j]);
            end
        end
    end

    assign saturated_code = all_zeros || all_ones || falling_edge;
    assign pick[0]        = all_ones && ones_step != 2'sd0;
    assign pick[1]        = (all_zeros && zeros_step == 2'sd0) || (falling_edge && !late);
    for (genvar index = 2; index < COUNTS - 2; index++) begin : linear_counts
        assign pick[index] = !saturated_code && total[index - 1];
    end
    assign pick[COUNTS-2] = (!saturated_code && total[15]) || (all_ones && ones_step == 2'sd0)
                          || (falling_edge && late);
    assign pick[COUNTS-1] = all_zeros && zeros_step != 2'sd0;

    always_comb begin
        integrator_next = 22'd0;
        fine_next       = 10'd0;
        residue_next    = 6'd0;
        for (int index = 0; index < COUNTS; index++) begin
            integrator_next = integrator_next | ({22{pick[index]}} & integrator_candidate[index]);
            fine_next       = fine_next | ({10{pick[index]}} & fine_candidate[index]);
            residue_next    = residue_next | ({6{pick[index]}} & residue_candidate[index]);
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

endmodule
