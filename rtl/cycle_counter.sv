// Cycle counter

module cycle_counter (
    input  logic              fb,
    input  logic              rst,
    input  logic              valid,
    input  logic              restart,
    input  logic              clear,
    input  logic              late,
    input  logic              known,
    input  logic              through,
    input  logic              all_zeros,
    input  logic              all_ones,
    output logic signed [3:0] cycles,
    output logic              slip
);

    logic signed [3:0] count;
    logic              behind;
    logic              ahead;

    // Count a wrap when a saturated code flips the decode's kept side
    // The side and the code come from the same sampled taps, so the count and the
    // TDC's sign never disagree near half a cycle of error. No wrap is counted until
    // a code has set the side, because a restart beyond the TDC's span would
    // otherwise count a whole cycle of the wrong sign against the reset side, and only
    // right after a falling-edge code, because a step across the linear range is no wrap.
    assign behind = valid && known && through && late && all_zeros;
    assign ahead  = valid && known && through && !late && all_ones;

    // Give the count after this sample, saturating at +7 and -7
    always_comb begin
        cycles = count;
        if (clear || restart) begin
            cycles = 4'sd0;
        end else if (behind && count != 4'sd7) begin
            cycles = count + 4'sd1;
        end else if (ahead && count != -4'sd7) begin
            cycles = count - 4'sd1;
        end
    end

    // Flag a slip only when the count moves
    assign slip = !clear && !restart && cycles != count;

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            count <= 4'sd0;
        end else if (valid || clear || restart) begin
            count <= cycles;
        end
    end

endmodule
