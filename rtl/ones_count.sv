// One-hot count of ones in each half of the TDC code

module ones_count (
    input  logic [15:0] q,
    output logic [8:0]  low_count,
    output logic [8:0]  high_count
);

    // Count pairs, then combine pairs into nibbles and nibbles into halves
    // Each step is an AND-OR of two one-hot counts, so no carry chain is formed.
    function automatic logic [2:0] pair_count(input logic [1:0] bits);
        pair_count = {bits[1] & bits[0], bits[1] ^ bits[0], ~(bits[1] | bits[0])};
    endfunction

    function automatic logic [4:0] nibble_count(input logic [3:0] bits);
        logic [2:0] lower;
        logic [2:0] upper;
        lower        = pair_count(bits[1:0]);
        upper        = pair_count(bits[3:2]);
        nibble_count = 5'd0;
        for (int i = 0; i < 3; i++) begin
            for (int j = 0; j < 3; j++) begin
                nibble_count[i + j] = nibble_count[i + j] | (lower[i] & upper[j]);
            end
        end
    endfunction

    function automatic logic [8:0] half_count(input logic [7:0] bits);
        logic [4:0] lower;
        logic [4:0] upper;
        lower      = nibble_count(bits[3:0]);
        upper      = nibble_count(bits[7:4]);
        half_count = 9'd0;
        for (int i = 0; i < 5; i++) begin
            for (int j = 0; j < 5; j++) begin
                half_count[i + j] = half_count[i + j] | (lower[i] & upper[j]);
            end
        end
    endfunction

    assign low_count  = half_count(q[7:0]);
    assign high_count = half_count(q[15:8]);

endmodule
