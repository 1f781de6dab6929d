// Gain tracking testbench, one stimulus line a fb cycle

`timescale 1ps / 1ps

module gain_track_tb;

    logic              fb = 1'b0;
    logic              reset = 1'b0;
    logic              rst = 1'b0;
    logic              valid = 1'b0;
    logic              in_lock = 1'b0;
    logic              restart = 1'b0;
    logic signed [8:0] error = 9'sd1;
    logic [15:0]       q = 16'h00ff;
    logic              saturated = 1'b0;
    logic [7:0]        kp = 8'd0;
    logic [15:0]       alpha = 16'd0;
    logic [6:0]        start_weight = 7'd64;
    logic              enable = 1'b0;
    logic              measure = 1'b0;
    logic [1:0]        rate = 2'd0;
    logic [1:0]        dither = 2'd0;
    logic [4:0]        shift = 5'd0;
    logic [6:0]        weight_min = 7'd0;
    logic [6:0]        weight_max = 7'd0;
    logic [9:0]        filter_fine = 10'd0;
    logic [9:0]        fine;
    logic [6:0]        weight;
    logic [6:0]        unit_weight;
    logic [6:0]        weight_before;
    integer            file;
    integer            count;
    integer            cycle;
    integer            values [0:17];
    string             path;

    gain_track dut (.*);

    // Present each line after fb falls; print the weight before the next rising edge and the
    // fine code and accumulator after it
    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        cycle = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", values[0],
                            values[1], values[2], values[3], values[4], values[5], values[6],
                            values[7], values[8], values[9], values[10], values[11], values[12],
                            values[13], values[14], values[15], values[16], values[17]);
            if (count != 18) $fatal(1, "bad stimulus line %0d", cycle);
            reset = values[0][0];
            rst = values[1][0];
            valid = values[2][0];
            in_lock = values[3][0];
            restart = values[4][0];
            error = 9'(values[5]);
            // Give the code of n ones whose total is 2*n - 15, or all zeros where none has it
            q = values[5] % 2 != 0 && values[5] >= -15 && values[5] <= 15 ? 16'((1 << ((values[5] + 15) / 2)) - 1) : 16'd0;
            saturated = values[6][0];
            kp = values[7][7:0];
            alpha = values[8][15:0];
            start_weight = values[9][6:0];
            enable = values[10][0];
            dither = values[11][1:0];
            shift = values[12][4:0];
            weight_min = values[13][6:0];
            weight_max = values[14][6:0];
            filter_fine = values[15][9:0];
            measure = values[16][0];
            rate = values[17][1:0];
            #900 weight_before = weight;
            #100 fb = 1'b1;
            #100;
            $display("edge %0d %0d %0d %0d", cycle, weight_before, fine, dut.accumulator);
            #1150 fb = 1'b0;
            #250;
            cycle = cycle + 1;
        end
        $finish;
    end

endmodule
