// Reset synchroniser

module reset_synchroniser (
    input  logic clock,
    input  logic reset,
    output logic synchronised
);

    logic first;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            first        <= 1'b1;
            synchronised <= 1'b1;
        end else begin
            first        <= 1'b0;
            synchronised <= first;
        end
    end

endmodule
