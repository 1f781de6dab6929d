// TDC thermometer decode

module tdc_decode (
    input  logic              fb,
    input  logic              rst,
    input  logic [15:0]       q,
    input  logic              valid,
    input  logic              restart,
    output logic signed [4:0] error,
    output logic              saturated,
    output logic              all_zeros,
    output logic              all_ones,
    output logic              falling_edge,
    output logic [8:0]        low_count,
    output logic [8:0]        high_count,
    output logic              late,
    output logic              known,
    output logic              through
);

    logic [4:0] ones;
    logic [4:0] linear;

    // Count ones so a bubble costs no more than its own bit
    // Each half is counted one-hot, which selects a multiple of the gain in the filter at
    // once, and the total is the sum of the two.
    function automatic logic [3:0] binary(input logic [8:0] one_hot);
        binary = 4'd0;
        for (int i = 1; i < 9; i++) begin
            binary = binary | (one_hot[i] ? 4'(i) : 4'd0);
        end
    endfunction

    ones_count halves (
        .q          (q),
        .low_count  (low_count),
        .high_count (high_count)
    );

    assign ones = {1'b0, binary(low_count)} + {1'b0, binary(high_count)};

    assign all_zeros    = (q == 16'h0000);
    assign all_ones     = (q == 16'hffff);
    assign falling_edge = ~q[0] & q[15];
    assign saturated    = all_zeros | all_ones | falling_edge;

    // Map to 2*ones - 15 and clip all ones to +15
    // The subtraction wraps modulo 32 to the right signed value for 0 to 15 ones.
    assign linear = {ones[3:0], 1'b0} - 5'd15;
    assign error  = falling_edge ? (late ? 5'sd15 : -5'sd15)
                  : all_ones     ? 5'sd15
                  : $signed(linear);

    // Remember the side of the last rising-edge code, and whether one was seen
    // A preset load starts the side afresh, as a reset does, because the loop's
    // phase is arbitrary when it closes.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            late  <= 1'b1;
            known <= 1'b0;
        end else if (restart) begin
            late  <= 1'b1;
            known <= 1'b0;
        end else if (valid && !falling_edge) begin
            late  <= (ones >= 5'd8);
            known <= 1'b1;
        end
    end

    // Remember whether the last code was the falling-edge pattern
    // A real wrap passes the reference's falling edge through the line first. A phase step
    // that jumps across the linear range straight into the other saturation does not, and
    // must not count a cycle.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            through <= 1'b0;
        end else if (restart) begin
            through <= 1'b0;
        end else if (valid) begin
            through <= falling_edge;
        end
    end

endmodule
