// Sum of a base and a count's multiples of a step

module count_sum #(
    parameter int WIDTH = 24
) (
    input  logic signed [WIDTH-1:0] base,
    input  logic signed [WIDTH-1:0] step,
    input  logic [8:0]              low_select,
    input  logic [8:0]              high_select,
    input  logic                    top,
    input  logic signed [1:0]       cycle_step,
    output logic signed [WIDTH-1:0] sum
);

    logic signed [WIDTH-1:0] multiple [9];
    logic signed [WIDTH-1:0] fifteen;
    logic signed [WIDTH-1:0] sixteen;
    logic signed [WIDTH-1:0] low_row;
    logic signed [WIDTH-1:0] high_row;
    logic signed [WIDTH-1:0] save;
    logic signed [WIDTH-1:0] carry;

    // Form the multiples from the registers
    assign multiple[0] = '0;
    assign multiple[1] = step;
    assign multiple[2] = step <<< 1;
    assign multiple[3] = step + (step <<< 1);
    assign multiple[4] = step <<< 2;
    assign multiple[5] = step + (step <<< 2);
    assign multiple[6] = multiple[3] <<< 1;
    assign multiple[7] = (step <<< 3) - step;
    assign multiple[8] = step <<< 3;
    assign fifteen     = (step <<< 4) - step;
    assign sixteen     = step <<< 4;

    // Pick the multiples of each half's count
    // A saturated code selects no half. It stands for a count of 0, or 15 with top, and
    // each cycle that it steps the count adds 16 more.
    always_comb begin
        low_row  = top ? fifteen : '0;
        high_row = '0;
        for (int i = 1; i < 9; i++) begin
            low_row  = low_row | (low_select[i] ? multiple[i] : '0);
            high_row = high_row | (high_select[i] ? multiple[i] : '0);
        end
        case (cycle_step)
            2'sd1:   high_row = high_row | sixteen;
            -2'sd1:  high_row = high_row | -sixteen;
            -2'sd2:  high_row = high_row | -(sixteen <<< 1);
            default: high_row = high_row;
        endcase
    end

    // Add the three rows in carry-save form, then once with a carry chain
    assign save  = base ^ low_row ^ high_row;
    assign carry = (base & low_row) | (base & high_row) | (low_row & high_row);
    assign sum   = save + (carry <<< 1);

endmodule
