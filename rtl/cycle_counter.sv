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
    output logic signed [3:0] held,
    output logic signed [1:0] zeros_step,
    output logic signed [1:0] ones_step,
    output logic signed [3:0] cycles,
    output logic              slip
);

    logic signed [3:0] count;
    logic              wrap;

    // Count a wrap when a saturated code flips the decode's kept side
    // The side and the code come from the same sampled taps, so the count and the
    // TDC's sign never disagree near half a cycle of error. No wrap is counted until
    // a code has set the side, because a restart beyond the TDC's span would
    // otherwise count a whole cycle of the wrong sign against the reset side, and only
    // right after a falling-edge code, because a step across the linear range is no wrap.
    assign wrap = valid && known && through && !clear && !restart;

    // Give the count after a code that wraps no cycle, and the step of each saturation
    // These depend on the registers alone, so the filter can weigh them before the code
    // arrives. An all-zeros code while late means fb has slipped a cycle late.
    assign held       = clear || restart ? 4'sd0 : count;
    assign zeros_step = wrap && late && count != 4'sd7 ? 2'sd1 : 2'sd0;
    assign ones_step  = wrap && !late && count != -4'sd7 ? -2'sd1 : 2'sd0;

    // Give the count after this sample, saturating at +7 and -7
    assign cycles = all_zeros ? held + 4'(zeros_step)
                  : all_ones  ? held + 4'(ones_step)
                  : held;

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
