// Weight of the +-1 codes

module weight_divider (
    input  logic        clock,
    input  logic        reset,
    input  logic [15:0] kick,
    input  logic [7:0]  kp,
    output logic [6:0]  weight,
    output logic        ready
);

    logic [15:0] divided_kick;
    logic [7:0]  divided_kp;
    logic        busy;
    logic        start;
    logic [13:0] remainder;
    logic [2:0]  bit_index;
    logic [13:0] trial;

    // Divide again whenever the operands change
    assign start = !busy && (kick != divided_kick || kp != divided_kp);
    assign ready = !busy && !start;

    assign trial = 14'(divided_kp) << bit_index;

    // Saturate at 64 at once, else find the six quotient bits from the top
    // A kick of 64*kp or more, and kp = 0, both give the full weight, so the
    // remainder below 64*kp fits 14 bits.
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            divided_kick <= 16'd0;
            divided_kp   <= 8'd0;
            weight       <= 7'd64;
            busy         <= 1'b0;
            remainder    <= 14'd0;
            bit_index    <= 3'd0;
        end else if (start) begin
            divided_kick <= kick;
            divided_kp   <= kp;
            if (kick >= {2'd0, kp, 6'd0}) begin
                weight <= 7'd64;
            end else begin
                weight    <= 7'd0;
                remainder <= kick[13:0];
                bit_index <= 3'd5;
                busy      <= 1'b1;
            end
        end else if (busy) begin
            if (remainder >= trial) begin
                remainder         <= remainder - trial;
                weight[bit_index] <= 1'b1;
            end
            if (bit_index == 3'd0) begin
                busy <= 1'b0;
            end else begin
                bit_index <= bit_index - 3'd1;
            end
        end
    end

endmodule
