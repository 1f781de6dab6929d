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
    for (genvar i = 0; i < WIDTH; i++) begin : to_binary
        assign count[i] = ^gray_synchronised[WIDTH-1:i];
    end

endmodule
