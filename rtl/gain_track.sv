// In-lock gain tracking

module gain_track (
    input  logic              fb,
    input  logic              reset,
    input  logic              rst,
    input  logic              valid,
    input  logic              in_lock,
    input  logic              restart,
    input  logic signed [8:0] error,
    input  logic              saturated,
    input  logic [7:0]        kp,
    input  logic [15:0]       alpha,
    input  logic [6:0]        start_weight,
    input  logic              enable,
    input  logic [1:0]        dither,
    input  logic [4:0]        shift,
    input  logic [6:0]        weight_min,
    input  logic [6:0]        weight_max,
    input  logic [9:0]        filter_fine,
    output logic [9:0]        fine,
    output logic [6:0]        weight
);

    localparam logic signed [39:0] ACCUMULATOR_MAX = 40'sh007fffffff;

    logic signed [31:0] accumulator;
    logic [14:0]        lfsr;
    logic               loaded;
    logic               started;
    logic [1:0]         signs;
    logic [1:0]         dithered;
    logic [1:0]         applied;

    logic               next_bit;
    logic               running;
    logic               load;
    logic               usable;
    logic               update;
    logic signed [31:0] tracked;
    logic signed [15:0] weighted;
    logic [17:0]        step;
    logic signed [27:0] correlation;
    logic signed [39:0] paired;
    logic signed [39:0] sum;
    logic signed [39:0] lower;
    logic signed [39:0] upper;
    logic signed [39:0] raised;
    logic signed [39:0] clamped;
    logic signed [39:0] initial_value;
    logic signed [2:0]  offset;
    logic signed [11:0] dithered_fine;

    // Step the dither sequence: x^15 + x^14 + 1, shifted left
    assign next_bit = lfsr[14] ^ lfsr[13];

    assign running = valid && in_lock && enable && dither != 2'd0;
    assign load    = valid && in_lock && !loaded;

    // Use a sample that is inside the TDC's range and counts no cycle
    assign usable = valid && !saturated && error > -9'sd15 && error < 9'sd15;

    // Correlate the sample with the dither of two edges before
    // The fine code set at edge n moves fb edge n+1, whose code is retimed after its falling
    // edge and decoded at edge n+2, so the second stage of the sign register pairs with it.
    assign update = running && dithered[1] && usable;

    // Give the weight in use, saturated to the filter's 7 bits
    assign tracked = accumulator >>> shift;
    assign weight  = !started ? start_weight
                   : tracked > 32'sd127 ? 7'd127
                   : tracked[6:0];

    // Weigh the total as the filter does
    always_comb begin
        if (error == 9'sd1) begin
            weighted = $signed({9'd0, weight});
        end else if (error == -9'sd1) begin
            weighted = -$signed({9'd0, weight});
        end else begin
            weighted = {error[8], error, 6'd0};
        end
    end

    // Raise the accumulator by alpha*D less the loop's gain, 16*kp times the response
    // A dither that raises the fine code makes fb early and the total low, so the response
    // is the negative correlation and the correlation is added.
    assign step        = 18'(alpha) * 18'(dither);
    assign correlation = ($signed(28'(kp)) * 28'(weighted)) <<< 4;
    assign paired      = signs[1] ? 40'(correlation) : 40'sd0 - 40'(correlation);
    assign sum         = 40'(accumulator) + $signed({22'd0, step}) + paired;

    // Clamp to the weight range, then to the accumulator's own range
    // The bounds pass 32 bits for a shift above 24, and the accumulator then saturates.
    assign lower   = $signed({33'd0, weight_min}) <<< shift;
    assign upper   = ($signed({33'd0, weight_max} + 40'd1) <<< shift) - 40'sd1;
    assign raised  = sum < lower ? lower : sum;
    assign clamped = raised > upper ? upper : raised;

    assign initial_value = $signed({33'd0, start_weight}) <<< shift;

    always_ff @(posedge fb or posedge reset) begin
        if (reset) begin
            accumulator <= 32'sd0;
            lfsr        <= 15'h0001;
            loaded      <= 1'b0;
            started     <= 1'b0;
        end else begin
            if (running) begin
                lfsr <= {lfsr[13:0], next_bit};
            end
            if (restart) begin
                loaded  <= 1'b0;
                started <= 1'b0;
            end else if (load) begin
                accumulator <= initial_value > ACCUMULATOR_MAX ? 32'sh7fffffff : initial_value[31:0];
                loaded      <= 1'b1;
                started     <= running;
            end else begin
                if (update) begin
                    accumulator <= clamped > ACCUMULATOR_MAX ? 32'sh7fffffff : clamped[31:0];
                end
                if (running) begin
                    started <= 1'b1;
                end
            end
        end
    end

    // Keep the signs and whether they were applied, newest in bit 0
    // The size of the dither is kept with it, so a write to TRACK applies from the next
    // dither on and never changes the one in force.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            signs    <= 2'b00;
            dithered <= 2'b00;
            applied  <= 2'd0;
        end else begin
            signs    <= {signs[0], next_bit};
            dithered <= {dithered[0], running};
            applied  <= running ? dither : 2'd0;
        end
    end

    // Add the dither after the filter
    assign offset        = signs[0] ? $signed({1'b0, applied}) : -$signed({1'b0, applied});
    assign dithered_fine = $signed({2'd0, filter_fine}) + 12'(offset);
    assign fine          = dithered_fine < 12'sd0 ? 10'd0
                         : dithered_fine > 12'sd1023 ? 10'd1023
                         : dithered_fine[9:0];

endmodule
