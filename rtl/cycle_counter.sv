// Cycle counter

module cycle_counter (
    input  logic              fb,
    input  logic              rst,
    input  logic              valid,
    input  logic              clear,
    input  logic              late,
    input  logic              all_zeros,
    input  logic              all_ones,
    output logic signed [3:0] cycles,
    output logic              slip
);

    logic signed [3:0] count;
    logic              armed;
    logic              behind;
    logic              ahead;

    // Count a wrap when a saturated code flips the decode's kept side
    // The side and the code come from the same sampled taps, so the count and the
    // TDC's sign can never disagree near half a cycle of error. The first sample of a
    // run counts no wrap, because the side is then only its reset value and a restart
    // beyond the TDC's span would otherwise count a whole cycle of the wrong sign.
    assign behind = valid && armed && late && all_zeros;
    assign ahead  = valid && armed && !late && all_ones;
    assign slip   = !clear && (behind || ahead);

    // Give the count after this sample, saturating at +7 and -7
    always_comb begin
        cycles = count;
        if (clear) begin
            cycles = 4'sd0;
        end else if (behind && count != 4'sd7) begin
            cycles = count + 4'sd1;
        end else if (ahead && count != -4'sd7) begin
            cycles = count - 4'sd1;
        end
    end

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            count <= 4'sd0;
            armed <= 1'b0;
        end else begin
            if (valid || clear) begin
                count <= cycles;
            end
            if (valid) begin
                armed <= 1'b1;
            end
        end
    end

endmodule
