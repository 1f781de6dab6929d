// Gain normalisation testbench with a phase model

`timescale 1ps / 1ps

module gain_norm_tb;

    localparam real STEP = 12.0;

    logic              fb = 1'b0;
    logic              rst = 1'b0;
    logic              enable = 1'b0;
    logic signed [8:0] error = 9'sd1;
    logic              saturated = 1'b0;
    logic [21:0]       integrator;
    logic [15:0]       alpha;
    logic [15:0]       beta;
    logic [7:0]        samples;
    logic              walking;
    logic [9:0]        walk_fine;
    logic              done;
    logic              failed;
    logic [7:0]        kp;
    logic [7:0]        ki;
    logic [15:0]       sum;
    logic [7:0]        pairs;
    real               gain;
    real               phase;
    integer            ones;
    integer            centre;
    integer            cycle;
    integer            saturate_at;
    integer            value;
    integer            lowest;
    integer            highest;
    integer            below;
    integer            above;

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
        .walking    (walking),
        .walk_fine  (walk_fine),
        .done       (done),
        .failed     (failed),
        .kp         (kp),
        .ki         (ki),
        .sum        (sum),
        .pairs      (pairs)
    );

    // Quantise the phase as the TDC does, mid-rise with a 12 ps step
    task automatic sample;
        ones = $floor(phase / STEP) + 8;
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

    initial begin
        if (!$value$plusargs("gain=%f", gain)) gain = 0.75;
        if (!$value$plusargs("alpha=%d", value)) value = 3703;
        alpha = value[15:0];
        if (!$value$plusargs("beta=%d", value)) value = 3347;
        beta = value[15:0];
        if (!$value$plusargs("samples=%d", value)) value = 64;
        samples = value[7:0];
        if (!$value$plusargs("saturate=%d", saturate_at)) saturate_at = -1;
        integrator = 22'd600 << 12 | 22'd100;
        centre = 600;
        phase = 0.5 * STEP;
        lowest = 1023;
        highest = 0;
        below = 0;
        above = 0;
        #100 rst = 1'b1;
        #100 rst = 1'b0;
        sample();
        enable = 1'b1;

        // Rising edge: the walk reacts to the last code. Falling edge: the next code is
        // presented, and the phase then moves with the fine code just set.
        for (cycle = 0; cycle < 2000 && !done; cycle++) begin
            #1000 fb = 1'b1;
            #1250 fb = 1'b0;
            sample();
            if (cycle == saturate_at) begin
                saturated = 1'b1;
                error = -9'sd15;
            end
            if (walking) begin
                phase = phase + gain * (int'(walk_fine) - centre);
                if (int'(walk_fine) < lowest) lowest = walk_fine;
                if (int'(walk_fine) > highest) highest = walk_fine;
                if (error < 0 && 2 * ones - 15 < below) below = 2 * ones - 15;
                if (error > 0 && 2 * ones - 15 > above) above = 2 * ones - 15;
            end
            #250;
        end
        $display("result %0d %0d %0d %0d %0d %0d %0d", done, failed, kp, ki, sum, pairs, cycle);
        $display("walk %0d %0d %0d %0d", lowest, highest, below, above);

        // Leaving normalisation clears the flags
        enable = 1'b0;
        #1000 fb = 1'b1;
        #1250 fb = 1'b0;
        $display("after %0d %0d %0d", done, failed, walking);
        $finish;
    end

endmodule
