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
    input  logic              measure,
    input  logic [1:0]        dither,
    input  logic [1:0]        rate,
    input  logic [4:0]        shift,
    input  logic [6:0]        weight_min,
    input  logic [6:0]        weight_max,
    input  logic [9:0]        filter_fine,
    output logic [9:0]        fine,
    output logic [6:0]        weight
);

    localparam logic [4:0] SHIFT_MAX = 5'd24;
    localparam logic [7:0] SETTLE    = 8'd192;
    localparam logic [8:0] SAMPLES   = 9'd256;

    logic signed [31:0] accumulator;
    logic [14:0]        lfsr;
    logic               pending;
    logic               tracked;
    logic [1:0]         signs;
    logic [1:0]         dithered;
    logic [1:0]         applied;
    logic [7:0]         settle_count;
    logic [8:0]         sample_count;
    logic [8:0]         hits;

    logic [4:0]         used_shift;
    logic               next_bit;
    logic               running;
    logic [2:0]         gate_mask;
    logic               gate;
    logic               applying;
    logic               load;
    logic               load_kick;
    logic               load_measured;
    logic               measuring;
    logic               counting;
    logic               sample;
    logic               hit;
    logic [8:0]         count;
    logic [6:0]         measured_weight;
    logic               usable;
    logic               update;
    logic signed [31:0] shifted;
    logic signed [15:0] weighted;
    logic [17:0]        step;
    logic signed [27:0] correlation;
    logic signed [31:0] initial_value;
    logic signed [31:0] base;
    logic signed [33:0] paired;
    logic signed [33:0] sum;
    logic signed [33:0] lower;
    logic signed [33:0] upper;
    logic signed [33:0] raised;
    logic signed [31:0] clamped;
    logic signed [2:0]  offset;
    logic signed [11:0] dithered_fine;

    // Use a shift of at most 24
    // ((127 + 1) << 24) - 1 is 2^31 - 1, so above 24 the weight range no longer fits A.
    assign used_shift = shift > SHIFT_MAX ? SHIFT_MAX : shift;

    // Step the dither sequence: x^15 + x^14 + 1, shifted left
    assign next_bit = lfsr[14] ^ lfsr[13];

    assign running = valid && in_lock && enable && dither != 2'd0;

    // Dither at one edge in 2^rate where tracking runs
    // The gate takes bits 10 to 8 of the sequence, which the sign (bits 14 and 13) leaves
    // free, so the signs that are applied stay balanced and independent.
    assign gate_mask = 3'((4'd1 << rate) - 4'd1);
    assign gate      = (lfsr[10:8] & gate_mask) == gate_mask;
    assign applying  = running && gate;

    // Use a sample that is inside the TDC's range and counts no cycle
    assign usable = valid && !saturated && error > -9'sd15 && error < 9'sd15;

    // Measure the start weight after a normalisation, or load the weight sent with the gains
    // restart is high in the open loop and in NORMALISE, and an open loop always passes
    // through NORMALISE before LOCK, so the first edge in lock after it ends a normalisation.
    // Without measure, A is loaded at that edge whatever enable and D are. With it, the
    // tracking runs its dither for SETTLE edges in lock, then counts the codes of 3 half
    // steps or more among SAMPLES usable samples, and A is loaded from the table at the last.
    assign measuring = pending && measure;
    assign load_kick = pending && !measure && in_lock && !restart;
    assign counting  = measuring && running && !restart && settle_count == SETTLE;
    assign sample    = counting && usable;
    assign hit       = sample && (error >= 9'sd3 || error <= -9'sd3);
    assign count     = hits + 9'(hit);
    assign load_measured = sample && sample_count == SAMPLES - 9'd1;
    assign load      = load_kick || load_measured;

    start_weight_table table_lookup (
        .count  (count),
        .weight (measured_weight)
    );

    // Correlate the sample with the dither of two edges before
    // The fine code set at edge n moves fb edge n+1, whose code is retimed after its falling
    // edge and decoded at edge n+2, so the second stage of the sign register pairs with it.
    // A sign that was not applied takes no part, so the first two edges after tracking starts
    // or resumes make no update, and no sample updates while the start is measured.
    assign update = running && dithered[1] && usable && !measuring;

    // Give the weight in use
    // A restart and the end of a normalisation return to the start weight, so the edges that
    // restart and load A use it too. Only a shift lowered under a held A can take the weight past 7 bits.
    assign shifted = accumulator >>> used_shift;
    assign weight  = !tracked || load || restart ? start_weight
                   : shifted > 32'sd127 ? 7'd127
                   : shifted[6:0];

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
    // is the negative correlation and the correlation is added. An update at the loading
    // edge starts from the loaded value.
    assign initial_value = $signed({25'd0, load_measured ? measured_weight : start_weight}) <<< used_shift;
    assign base          = load ? initial_value : accumulator;
    assign step          = 18'(alpha) * 18'(dither);
    assign correlation   = ($signed(28'(kp)) * 28'(weighted)) <<< 4;
    assign paired        = signs[1] ? 34'(correlation) : 34'sd0 - 34'(correlation);
    assign sum           = 34'(base) + $signed({16'd0, step}) + paired;

    // Clamp to the weight range, the greatest bound last
    // Both bounds fit 32 bits at a shift of 24 or less, so the clamped sum does too.
    assign lower   = $signed({27'd0, weight_min}) <<< used_shift;
    assign upper   = ($signed({27'd0, weight_max} + 34'd1) <<< used_shift) - 34'sd1;
    assign raised  = sum < lower ? lower : sum;
    assign clamped = raised > upper ? upper[31:0] : raised[31:0];

    always_ff @(posedge fb or posedge reset) begin
        if (reset) begin
            accumulator <= 32'sd0;
            lfsr        <= 15'h0001;
            pending     <= 1'b1;
            tracked     <= 1'b0;
        end else begin
            if (running) begin
                lfsr <= {lfsr[13:0], next_bit};
            end

            if (restart) begin
                pending <= 1'b1;
            end else if (load) begin
                pending <= 1'b0;
            end

            if (update) begin
                accumulator <= clamped;
            end else if (load) begin
                accumulator <= initial_value;
            end

            // Return to the start weight for a recalibration's open loop and its normalisation,
            // as after a cold start, because the tracked weight belongs to the old gains.
            if (restart) begin
                tracked <= 1'b0;
            end else if (load) begin
                tracked <= running;
            end else if (running && !measuring) begin
                tracked <= 1'b1;
            end
        end
    end

    // Count the start measurement's edges, samples and codes of 3 or more
    // Leaving lock or a restart begins the measurement again, so its samples all come
    // from one stay in lock, after SETTLE edges of it.
    always_ff @(posedge fb or posedge reset) begin
        if (reset) begin
            settle_count <= 8'd0;
            sample_count <= 9'd0;
            hits         <= 9'd0;
        end else if (restart || !in_lock || !measuring) begin
            settle_count <= 8'd0;
            sample_count <= 9'd0;
            hits         <= 9'd0;
        end else if (running) begin
            if (settle_count != SETTLE) begin
                settle_count <= settle_count + 8'd1;
            end
            if (sample) begin
                sample_count <= sample_count + 9'd1;
                hits         <= count;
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
            dithered <= {dithered[0], applying};
            applied  <= applying ? dither : 2'd0;
        end
    end

    // Add the dither after the filter
    assign offset        = signs[0] ? $signed({1'b0, applied}) : -$signed({1'b0, applied});
    assign dithered_fine = $signed({2'd0, filter_fine}) + 12'(offset);
    assign fine          = dithered_fine < 12'sd0 ? 10'd0
                         : dithered_fine > 12'sd1023 ? 10'd1023
                         : dithered_fine[9:0];

endmodule
