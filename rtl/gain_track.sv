// In-lock gain tracking

module gain_track (
    input  logic              fb,
    input  logic              reset,
    input  logic              rst,
    input  logic              valid,
    input  logic              in_lock,
    input  logic              restart,
    input  logic [15:0]       q,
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
    output logic [6:0]        weight,
    output logic [6:0]        unit_weight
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
    logic [6:0]         next_weight;
    logic               unit_load;
    logic               usable;
    logic               update;
    logic signed [31:0] shifted;
    logic [6:0]         held_weight;
    logic signed [31:0] kick_value;
    logic signed [31:0] measured_value;
    logic signed [31:0] next_value;
    logic signed [31:0] counted_value;
    logic signed [31:0] initial_value;
    logic signed [31:0] base;
    logic [17:0]        step;
    logic signed [33:0] signed_kp;
    logic signed [33:0] fixed;
    logic signed [33:0] unit_correlation;
    logic [8:0]         low_count;
    logic [8:0]         high_count;
    logic signed [33:0] lower;
    logic signed [33:0] upper;
    logic signed [31:0] plus_clamped;
    logic signed [31:0] minus_clamped;
    logic signed [31:0] clamped;
    logic signed [31:0] candidate [1:14];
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
    // An unsaturated total counts no cycle, so it is 2*n - 15 for a code of n ones, and its
    // ends are 0 and 15 ones. The code's counts give it without waiting for the total's sum.
    assign usable = valid && !saturated && !count_is(low_count, high_count, 0) && !count_is(low_count, high_count, 15);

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
    assign hit       = sample && !count_is(low_count, high_count, 7) && !count_is(low_count, high_count, 8);
    assign count     = hits + 9'(hit);
    assign load_measured = sample && sample_count == SAMPLES - 9'd1;
    assign load      = load_kick || load_measured;

    // Look up the table for the count with and without this sample's hit
    // Both are read from the registers, so the code only picks one.
    start_weight_table table_lookup (
        .count  (hits),
        .weight (measured_weight)
    );

    start_weight_table next_lookup (
        .count  (hits + 9'd1),
        .weight (next_weight)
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
    assign shifted     = accumulator >>> used_shift;
    assign held_weight = shifted > 32'sd127 ? 7'd127 : shifted[6:0];
    assign weight      = !tracked || load || restart ? start_weight : held_weight;

    // Give the weight of a +-1 code, which the filter uses
    // A +-1 code is always usable, so only the last sample of a start measurement loads A
    // with it, and the code takes no part in this weight.
    assign unit_load   = load_kick || (counting && sample_count == SAMPLES - 9'd1);
    assign unit_weight = !tracked || unit_load || restart ? start_weight : held_weight;

    // Load the start weight or the table's, shifted up
    assign kick_value     = $signed({25'd0, start_weight}) <<< used_shift;
    assign measured_value = $signed({25'd0, measured_weight}) <<< used_shift;
    assign next_value     = $signed({25'd0, next_weight}) <<< used_shift;
    assign counted_value  = pick(hit, next_value, measured_value);
    assign initial_value  = pick(load_measured, counted_value, kick_value);

    // Raise the accumulator by alpha*D less the loop's gain, 16*kp times the response
    // A dither that raises the fine code makes fb early and the total low, so the response
    // is the negative correlation and the correlation is added. An update at the loading
    // edge starts from the loaded value, and only a load without a measurement can meet one.
    assign base             = load_kick ? kick_value : accumulator;
    assign step             = 18'(alpha) * 18'(dither);
    assign signed_kp        = signs[1] ? $signed({26'd0, kp}) : -$signed({26'd0, kp});
    assign fixed            = 34'(base) + $signed({16'd0, step});
    assign unit_correlation = (signed_kp * $signed({27'd0, unit_weight})) <<< 4;

    // Clamp to the weight range, the greatest bound last
    // Both bounds fit 32 bits at a shift of 24 or less, so the clamped sum does too.
    assign lower     = $signed({27'd0, weight_min}) <<< used_shift;
    assign upper     = ($signed({27'd0, weight_max} + 34'd1) <<< used_shift) - 34'sd1;

    // Work out the update for every usable count from the registers
    // A usable sample has no cycle and an unsaturated code of 1 to 14 ones, so the total is
    // e = 2*n - 15 and the response 64*e. The code arrives half a period of fb before the
    // edge, too late for a sum and a clamp, so each count's clamped update is ready
    // beforehand and the code's one-hot half counts only select one. 7 and 8 ones are the
    // +-1 codes, which take the unit weight.
    ones_count halves (
        .q          (q),
        .low_count  (low_count),
        .high_count (high_count)
    );

    assign plus_clamped  = clamp(fixed + unit_correlation, lower, upper);
    assign minus_clamped = clamp(fixed - unit_correlation, lower, upper);

    for (genvar count_index = 1; count_index < 15; count_index++) begin : usable_counts
        if (count_index == 7) begin : minus_one
            assign candidate[count_index] = minus_clamped;
        end else if (count_index == 8) begin : plus_one
            assign candidate[count_index] = plus_clamped;
        end else begin : other_count
            assign candidate[count_index] = clamp(fixed + ((signed_kp * 34'(2 * count_index - 15)) <<< 10),
                                                  lower, upper);
        end
    end

    always_comb begin
        clamped = 32'sd0;
        for (int index = 1; index < 15; index++) begin
            clamped = clamped | ({32{count_is(low_count, high_count, index)}} & candidate[index]);
        end
    end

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

    function automatic logic signed [31:0] clamp(input logic signed [33:0] sum, input logic signed [33:0] least,
                                                 input logic signed [33:0] most);
        logic signed [33:0] raised;
        raised = sum < least ? least : sum;
        clamp  = raised > most ? most[31:0] : raised[31:0];
    endfunction

    // Select with gates rather than a multiplexer
    // Synthesis moves a multiplexer of two shifts or two sums ahead of one shared operator,
    // which puts that operator after the code. Gates keep both results ready before it.
    function automatic logic signed [31:0] pick(input logic first, input logic signed [31:0] chosen,
                                                input logic signed [31:0] other);
        pick = ({32{first}} & chosen) | ({32{!first}} & other);
    endfunction

    function automatic logic count_is(input logic [8:0] low, input logic [8:0] high, input int total);
        count_is = 1'b0;
        for (int i = 0; i < 9; i++) begin
            if (total - i >= 0 && total - i < 9) begin
                count_is = count_is | (low[i] & high[total - i]);
            end
        end
    endfunction

    // Add the dither after the filter
    assign offset        = signs[0] ? $signed({1'b0, applied}) : -$signed({1'b0, applied});
    assign dithered_fine = $signed({2'd0, filter_fine}) + 12'(offset);
    assign fine          = dithered_fine < 12'sd0 ? 10'd0
                         : dithered_fine > 12'sd1023 ? 10'd1023
                         : dithered_fine[9:0];

endmodule
