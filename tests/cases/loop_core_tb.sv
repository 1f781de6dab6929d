// Loop core testbench, one stimulus line a fb cycle

`timescale 1ps / 1ps

module loop_core_tb;

    logic              fb = 1'b0;
    logic              rst = 1'b0;
    logic [15:0]       q = 16'h0000;
    logic [7:0]        kp = 8'd0;
    logic [7:0]        ki = 8'd0;
    logic [1:0]        gear = 2'd0;
    logic              hold = 1'b0;
    logic              load = 1'b0;
    logic              clear_cycles = 1'b0;
    logic              clear_lock = 1'b0;
    logic [6:0]        weight = 7'd64;
    logic [9:0]        preset_fine = 10'd0;
    logic [21:0]       preset_integrator = 22'd0;
    logic [7:0]        lock_count = 8'd0;
    logic [9:0]        fine;
    logic [21:0]       integrator;
    logic [5:0]        residue;
    logic              locked;
    logic              lost;
    logic              valid;
    logic signed [8:0] error;
    logic              saturated;
    logic signed [3:0] cycles;
    logic signed [8:0] sample_error;
    logic              sample_saturated;
    integer            file;
    integer            count;
    integer            cycle;
    integer            values [0:12];
    string             path;

    loop_core dut (.*);

    // Present each line after fb falls; print the outputs after the next rising edge
    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        cycle = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %h %d %d %d %d %d %d %d %d %d %d %d\n", values[0], values[1],
                            values[2], values[3], values[4], values[5], values[6], values[7],
                            values[8], values[9], values[10], values[11], values[12]);
            if (count != 13) $fatal(1, "bad stimulus line %0d", cycle);
            rst = values[0][0];
            q = values[1][15:0];
            kp = values[2][7:0];
            ki = values[3][7:0];
            gear = values[4][1:0];
            hold = values[5][0];
            load = values[6][0];
            clear_cycles = values[7][0];
            clear_lock = values[8][0];
            weight = values[9][6:0];
            preset_fine = values[10][9:0];
            preset_integrator = values[11][21:0];
            lock_count = values[12][7:0];
            #1000 fb = 1'b1;
            #100;
            $display("cycle %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, fine, integrator, error,
                     saturated, cycles, locked, lost, residue);
            #1150 fb = 1'b0;
            #250;
            cycle = cycle + 1;
        end
        $finish;
    end

endmodule
