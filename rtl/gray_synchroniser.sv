// Gray count synchroniser

module gray_synchroniser #(
    parameter int WIDTH = 10
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_synchronised;

    synchroniser #(.WIDTH(WIDTH)) stages (
        .clock (clock),
        .reset (reset),
        .in    (gray),
        .out   (gray_synchronised)
    );

    // Convert to binary
    always_comb begin
        count[WIDTH-1] = gray_synchronised[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) begin
            count[i] = count[i+1] ^ gray_synchronised[i];
        end
    end

endmodule
