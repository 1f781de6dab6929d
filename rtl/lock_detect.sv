// Lock detector

module lock_detect (
    input  logic              fb,
    input  logic              rst,
    input  logic              valid,
    input  logic              hold,
    input  logic              clear,
    input  logic signed [8:0] error,
    input  logic              saturated,
    input  logic              slip,
    input  logic [7:0]        lock_count,
    output logic              locked,
    output logic              lost
);

    logic [7:0] quiet_cycles;
    logic [4:0] saturated_cycles;
    logic       quiet;

    assign quiet = !saturated && error >= -9'sd3 && error <= 9'sd3;

    // Count quiet and saturated cycles in a row
    // A lock count of 0 acts as 1. A slip or the 16th saturated cycle drops lock and
    // sets lost, which stays until the count is cleared.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            quiet_cycles     <= 8'd0;
            saturated_cycles <= 5'd0;
            locked           <= 1'b0;
            lost             <= 1'b0;
        end else if (clear) begin
            quiet_cycles     <= 8'd0;
            saturated_cycles <= 5'd0;
            locked           <= 1'b0;
            lost             <= 1'b0;
        end else if (valid && !hold) begin
            if (quiet) begin
                if (quiet_cycles != 8'hff) begin
                    quiet_cycles <= quiet_cycles + 8'd1;
                end
                if ({1'b0, quiet_cycles} + 9'd1 >= {1'b0, lock_count}) begin
                    locked <= 1'b1;
                end
            end else begin
                quiet_cycles <= 8'd0;
            end

            if (saturated) begin
                if (saturated_cycles != 5'd16) begin
                    saturated_cycles <= saturated_cycles + 5'd1;
                end
            end else begin
                saturated_cycles <= 5'd0;
            end

            if (slip || (saturated && saturated_cycles >= 5'd15)) begin
                locked <= 1'b0;
                lost   <= 1'b1;
            end
        end
    end

endmodule
