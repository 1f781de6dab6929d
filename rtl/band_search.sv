// Coarse band search

module band_search (
    input  logic       clock,
    input  logic       reset,
    input  logic       start,
    input  logic [9:0] fb_count,
    output logic [5:0] band,
    output logic       done
);

    localparam logic [7:0] SETTLE = 8'd8;
    localparam logic [9:0] TARGET = 10'd128;

    logic       busy;
    logic       counting;
    logic [2:0] bit_index;
    logic [7:0] timer;
    logic [9:0] first_count;
    logic [9:0] edges;

    // Count modulo 1024, so the window's end minus its start is exact
    assign edges = fb_count - first_count;

    // Try each bit from the MSB, settle 8 cycles, then count fb over 128 cycles
    // A higher band adds capacitance, so a count under 128 clears the bit.
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            band        <= 6'd32;
            busy        <= 1'b0;
            done        <= 1'b0;
            counting    <= 1'b0;
            bit_index   <= 3'd5;
            timer       <= 8'd0;
            first_count <= 10'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                band      <= 6'd32;
                busy      <= 1'b1;
                counting  <= 1'b0;
                bit_index <= 3'd5;
                timer     <= 8'd0;
            end else if (busy) begin
                timer <= timer + 8'd1;
                if (!counting && timer == SETTLE - 8'd1) begin
                    counting    <= 1'b1;
                    timer       <= 8'd0;
                    first_count <= fb_count;
                end else if (counting && timer == 8'd127) begin
                    counting <= 1'b0;
                    timer    <= 8'd0;
                    if (edges < TARGET) begin
                        band[bit_index] <= 1'b0;
                    end
                    if (bit_index == 3'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        bit_index           <= bit_index - 3'd1;
                        band[bit_index - 1] <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
