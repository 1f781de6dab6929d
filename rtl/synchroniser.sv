// Two-flop synchroniser

module synchroniser #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            first <= RESET_VALUE;
            out   <= RESET_VALUE;
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule
