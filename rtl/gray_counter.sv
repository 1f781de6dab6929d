// Gray-coded edge counter

module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clock,
    input  logic             reset,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // Register the Gray code itself so exactly one bit changes an edge
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
