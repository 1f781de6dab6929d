// Gain normalisation testbench with a phase model or a sample file

`timescale 1ps / 1ps

module gain_norm_tb;

    localparam real STEP = 12.0;

    logic               fb = 1'b0;
    logic               rst = 1'b0;
    logic               enable = 1'b0;
    logic signed [8:0]  error = 9'sd1;
    logic               saturated = 1'b0;
    logic [21:0]        integrator;
    logic [15:0]        alpha;
    logic [15:0]        beta;
    logic [7:0]         samples;
    logic [15:0]        kick;
    logic               walking;
    logic [9:0]         walk_fine;
    logic               done;
    logic               failed;
    logic [7:0]         kp;
    logic [7:0]         ki;
    logic [6:0]         weight;
    logic signed [15:0] sum;
    logic [8:0]         pairs;
    real                gain;
    real                noise;
    real                phase;
    integer             seed;
    integer             ones;
    integer             centre;
    integer             cycle;
    integer             saturate_at;
    integer             value;
    integer             lowest;
    integer             highest;
    integer             below;
    integer             above;
    integer             file;
    integer             count;
    integer             file_error;
    integer             file_saturated;
    string              path;

    gain_norm dut (
        .fb         (fb),
        .rst        (rst),
        .enable     (enable),
        .valid      (1'b1),
        .error      (error),
        .saturated  (saturated),
        .integrator (integrator),
        .alpha      (alpha),
        .beta       (beta),
        .samples    (samples),
        .kick       (kick),
        .walking    (walking),
        .walk_fine  (walk_fine),
        .done       (done),
        .failed     (failed),
        .kp         (kp),
        .ki         (ki),
        .weight     (weight),
        .sum        (sum),
        .pairs      (pairs)
    );

    // Quantise the phase as the TDC does, mid-rise with a 12 ps step
    task automatic sample;
        ones = $floor((phase + noise * $dist_normal(seed, 0, 1000) / 1000.0) / STEP) + 8;
        if (ones <= 0) begin
            error = -9'sd15;
            saturated = 1'b1;
        end else if (ones >= 16) begin
            error = 9'sd15;
            saturated = 1'b1;
        end else begin
            error = 9'(2 * ones - 15);
            saturated = 1'b0;
        end
    endtask

    // Take the next sample from the file, or from the phase model
    task automatic next_sample;
        if (file != 0) begin
            count = $fscanf(file, "%d %d\n", file_error, file_saturated);
            if (count != 2) $fatal(1, "bad sample line %0d", cycle);
            error = 9'(file_error);
            saturated = file_saturated[0];
        end else begin
            sample();
        end
    endtask

    initial begin
        if (!$value$plusargs("gain=%f", gain)) gain = 0.75;
        if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("alpha=%d", value)) value = 3703;
        alpha = value[15:0];
        if (!$value$plusargs("beta=%d", value)) value = 3347;
        beta = value[15:0];
        if (!$value$plusargs("samples=%d", value)) value = 64;
        samples = value[7:0];
        if (!$value$plusargs("kick=%d", value)) value = 2048;
        kick = value[15:0];
        if (!$value$plusargs("integrator=%d", value)) value = 600 * 4096 + 100;
        integrator = value[21:0];
        if (!$value$plusargs("saturate=%d", saturate_at)) saturate_at = -1;
        file = 0;
        if ($value$plusargs("stimulus=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "cannot open %s", path);
        end
        centre = (integrator + 2048) >> 12;
        phase = 0.5 * STEP;
        lowest = 1023;
        highest = 0;
        below = 0;
        above = 0;
        #100 rst = 1'b1;
        #100 rst = 1'b0;
        next_sample();
        enable = 1'b1;

        // Rising edge: the walk reacts to the last code. Falling edge: the next code is
        // presented, and the phase then moves with the fine code just set. Walking the
        // code down slows the DCO, so fb falls behind and the error rises.
        for (cycle = 0; cycle < 2000 && !done; cycle++) begin
            #1000 fb = 1'b1;
            #100 $display("edge %0d %0d %0d %0d %0d %0d %0d", cycle, error, saturated, walking,
                          walk_fine, done, failed);
            #1150 fb = 1'b0;
            if (walking) begin
                phase = phase - gain * (int'(walk_fine) - centre);
                if (int'(walk_fine) < lowest) lowest = walk_fine;
                if (int'(walk_fine) > highest) highest = walk_fine;
            end
            next_sample();
            if (cycle == saturate_at) begin
                saturated = 1'b1;
                error = -9'sd15;
            end
            if (walking && !saturated && error < below) below = error;
            if (walking && !saturated && error > above) above = error;
            #250;
        end
        $display("result %0d %0d %0d %0d %0d %0d %0d %0d", done, failed, kp, ki, sum, pairs, cycle,
                 weight);
        $display("walk %0d %0d %0d %0d", lowest, highest, below, above);

        // Leaving normalisation clears the flags
        enable = 1'b0;
        #1000 fb = 1'b1;
        #1250 fb = 1'b0;
        $display("after %0d %0d %0d", done, failed, walking);
        $finish;
    end

endmodule
