// PLL logic flow testbench

`timescale 1ps / 1ps

module pll_flow_tb;

    localparam int  REF_HALF = 1250;
    localparam real REF_HZ   = 400.0e6;

    logic        reset = 1'b0;
    logic        ref_clock = 1'b0;
    logic        fb = 1'b0;
    logic [15:0] q = 16'h0000;
    logic [4:0]  addr = 5'd1;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic        en;
    logic        div_rst;
    logic        locked;
    logic        cal_error;
    integer      target;
    integer      standby_cycles;
    integer      drift;
    integer      beta;
    integer      saturate;
    integer      kick;
    integer      lose;
    integer      kick_lead;
    integer      timeout_units;
    integer      noisy;
    integer      geared;
    integer      acquire_4x;
    integer      acquire_2x;
    integer      ones;
    real         phase = 0.0;
    logic [15:0] injected [$];
    logic [9:0]  fine_at_stop = 10'd0;
    integer      fb_edges = 0;
    real         half_period;
    time         last_rise = 0;
    time         last_fall = 0;
    logic [15:0] value;

    pll_logic dut (
        .reset     (reset),
        .ref_clock (ref_clock),
        .fb        (fb),
        .q         (q),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .band      (band),
        .fine      (fine),
        .en        (en),
        .div_rst   (div_rst),
        .locked    (locked),
        .cal_error (cal_error)
    );

    always #REF_HALF ref_clock = !ref_clock;

    always @(posedge ref_clock) last_rise = $time;
    always @(negedge ref_clock) last_fall = $time;

    // Log the enable and divider reset against the reference edges
    always @(en) $display("en %0d at %0t rise %0t fall %0t", en, $time, last_rise, last_fall);
    always @(negedge en) fine_at_stop = fine;
    always @(div_rst) $display("div_rst %0d at %0t rise %0t fall %0t", div_rst, $time, last_rise, last_fall);
    always @(dut.state) $display("sequence %0d at %0t", dut.state, $time);
    always @(locked) $display("lock %0d at %0t", locked, $time);
    always @(dut.timeouts) if (dut.timeouts != 8'd0) $display("timed out in %0d at %0t", dut.timeout_state, $time);

    // Count fb edges at a wake gear, and in ACQUIRE at 4x and at 2x
    always @(posedge fb) if (dut.gear != 2'd0 && dut.fb_control.mode == 3'd5) geared = geared + 1;
    always @(posedge fb) if (dut.fb_control.mode == 3'd1 && dut.gear == 2'd2) acquire_4x = acquire_4x + 1;
    always @(posedge fb) if (dut.fb_control.mode == 3'd1 && dut.gear == 2'd1) acquire_2x = acquire_2x + 1;

    // Oscillator: 1.5% above the reference at the target band, 3.5% a band
    // It starts a whole period after en rises and stops low when en falls or div_rst rises.
    always begin
        fb = 1'b0;
        wait (en === 1'b1 && div_rst === 1'b0);
        half_period = 0.5e12 / (REF_HZ * 1.015 * (1.035 ** (target - int'(band))));
        #(half_period);
        while (en === 1'b1 && div_rst === 1'b0) begin
            half_period = 0.5e12 / (REF_HZ * 1.015 * (1.035 ** (target - int'(band))));
            #(half_period);
            if (en !== 1'b1 || div_rst !== 1'b0) break;
            fb = 1'b1;
            fb_edges = fb_edges + 1;
            #(half_period);
            fb = 1'b0;
            // Quiet codes, either side of equal edges or leaning late
            if (drift != 0) begin
                q = fb_edges % 3 == 0 ? 16'h007f : 16'h01ff;
            end else begin
                q = fb_edges % 2 == 1 ? 16'h00ff : 16'h007f;
            end
            // While the walk runs, the phase moves 0.75 ps a cycle for each LSB off the
            // held code, and a 12 ps TDC step quantises it
            if (dut.walking) begin
                phase = phase - 0.75 * (int'(fine) - int'((dut.integrator + 22'd2048) >> 12));
                ones = $floor(phase / 12.0) + 8;
                q = ones <= 0 ? 16'h0000 : ones >= 16 ? 16'hffff : 16'((32'd1 << ones) - 1);
            end else begin
                phase = 6.0;
            end
            // Codes of +5 and -5 half steps, never quiet, while the test asks for them
            if (noisy != 0) begin
                q = fb_edges % 2 == 1 ? 16'h03ff : 16'h001f;
            end
            // Codes injected by the test come first
            if (injected.size() > 0) begin
                q = injected.pop_front();
            end
            // One falling-edge code in the middle of normalisation
            if (saturate != 0 && dut.state == 3'd3) begin
                saturate = saturate - 1;
                if (saturate == 0) q = 16'hffe0;
            end
        end
    end

    task automatic write_register(input logic [4:0] where, input logic [15:0] data);
        @(negedge ref_clock);
        addr  = where;
        wdata = data;
        we    = 1'b1;
        @(negedge ref_clock);
        we   = 1'b0;
        addr = 5'd1;
    endtask

    task automatic read_register(input logic [4:0] where, output logic [15:0] data);
        @(negedge ref_clock);
        addr = where;
        #1 data = rdata;
        addr = 5'd1;
    endtask

    // Wait for a state in STATUS, within a number of reference cycles
    task automatic wait_state(input logic [2:0] state, input integer cycles);
        integer count;
        count = 0;
        while (rdata[6:4] != state) begin
            @(negedge ref_clock);
            count = count + 1;
            if (count > cycles) begin
                $display("timeout waiting for state %0d, state %0d", state, rdata[6:4]);
                $finish;
            end
        end
        $display("state %0d at %0t", state, $time);
    endtask

    task automatic show(input string name, input logic [4:0] where);
        read_register(where, value);
        $display("%s %0d", name, value);
    endtask

    // Stop a run that hangs, by simulated time
    initial begin
        #40_000_000;
        $display("timeout");
        $finish;
    end

    initial begin
        if (!$value$plusargs("target=%d", target)) target = 20;
        if (!$value$plusargs("standby=%d", standby_cycles)) standby_cycles = 0;
        if (!$value$plusargs("drift=%d", drift)) drift = 0;
        if (!$value$plusargs("beta=%d", beta)) beta = 0;
        if (!$value$plusargs("saturate=%d", saturate)) saturate = 0;
        if (!$value$plusargs("kick=%d", kick)) kick = 0;
        if (!$value$plusargs("lose=%d", lose)) lose = 0;
        if (!$value$plusargs("kick_lead=%d", kick_lead)) kick_lead = -100;
        if (!$value$plusargs("timeout=%d", timeout_units)) timeout_units = 0;
        if (!$value$plusargs("noisy=%d", noisy)) noisy = 0;
        geared = 0;
        acquire_4x = 0;
        acquire_2x = 0;
        #(3 * REF_HALF) reset = 1'b1;
        #(4 * REF_HALF) reset = 1'b0;
        repeat (4) @(negedge ref_clock);
        if (beta != 0) write_register(5'd3, beta[15:0]);
        if (kick != 0) write_register(5'd8, kick[15:0]);
        if (timeout_units != 0) write_register(5'd18, timeout_units[15:0]);

        // Change KICK so that the write lands kick_lead cycles before done rises
        // The weight divider then runs for 7 cycles, against the 1 cycle of done.
        if (kick_lead > -100) begin
            wait (dut.search.busy && dut.search.bit_index == 3'd0 && dut.search.counting);
            if (kick_lead >= 0) begin
                while (!(dut.search.counting && dut.search.timer == 8'(127 - kick_lead))) @(negedge ref_clock);
            end else begin
                while (dut.search_done !== 1'b1) @(negedge ref_clock);
                repeat (-kick_lead - 1) @(negedge ref_clock);
            end
            addr  = 5'd8;
            wdata = 16'(kick + 1);
            we    = 1'b1;
            @(posedge ref_clock);
            $display("kick written at %0t", $time);
            @(negedge ref_clock);
            we   = 1'b0;
            addr = 5'd1;
        end

        // Cold start to lock, with codes that are never quiet for one timeout
        if (noisy != 0) begin
            wait (dut.timed_out === 1'b1);
            noisy = 0;
            show("status_timed_out", 5'd1);
            show("timeouts", 5'd19);
        end
        wait_state(3'd2, 1200);
        $display("band %0d", band);
        if ($test$plusargs("search")) begin
            $display("done");
            $finish;
        end
        wait_state(3'd4, 2000);
        wait (locked === 1'b1);
        $display("locked at %0t", $time);
        $display("acquire_4x %0d", acquire_4x);
        $display("acquire_2x %0d", acquire_2x);
        acquire_4x = 0;
        acquire_2x = 0;
        show("status", 5'd1);
        show("timeouts", 5'd19);
        show("gains_now", 5'd5);
        show("slope_pairs", 5'd13);
        show("slope_sum", 5'd12);
        show("beta", 5'd3);
        show("weight_now", 5'd14);

        // Lose lock by a slip there and back, or by 16 saturated codes, then relock
        if (lose != 0) begin
            if (lose == 1) begin
                injected = '{16'h0fff, 16'hffe0, 16'h0000, 16'h0007, 16'hffe0, 16'hffff};
            end else begin
                repeat (16) injected.push_back(16'hffe0);
            end
            wait (locked === 1'b0);
            $display("lost at %0t", $time);
            wait_state(3'd2, 100);
            wait_state(3'd4, 400);
            wait (locked === 1'b1);
            $display("relocked at %0t", $time);
            $display("reacquire_4x %0d", acquire_4x);
            $display("reacquire_2x %0d", acquire_2x);
            show("status", 5'd1);
            show("gains_now", 5'd5);
        end

        // Recalibrate from the band search
        if ($test$plusargs("recalibrate")) begin
            write_register(5'd0, 16'd2);
            wait_state(3'd1, 100);
            show("ctrl", 5'd0);
            show("status", 5'd1);
            wait_state(3'd2, 1200);
            $display("band %0d", band);
            wait_state(3'd4, 2000);
            wait (locked === 1'b1);
            $display("recalibrated at %0t", $time);
            show("status", 5'd1);
            show("gains_now", 5'd5);
            show("slope_pairs", 5'd13);
            show("slope_sum", 5'd12);
            show("weight_now", 5'd14);
        end

        // Standby and wake
        if (standby_cycles > 0) begin
            repeat (20) @(negedge ref_clock);
            show("fine_register", 5'd10);
            show("integrator_register", 5'd11);
            $display("fine_before %0d", fine);
            write_register(5'd0, 16'd1);
            wait_state(3'd5, 100);
            wait (div_rst === 1'b1);
            repeat (standby_cycles) @(negedge ref_clock);
            show("status", 5'd1);
            $display("fine_standby %0d band_standby %0d locked_standby %0d fine_at_stop %0d", fine, band,
                     locked, fine_at_stop);
            show("integrator_standby", 5'd11);
            write_register(5'd0, 16'd0);
            wait (en === 1'b1);
            @(posedge fb);
            #1 $display("fine_first %0d", fine);
            wait (locked === 1'b1);
            $display("locked_after_wake at %0t", $time);
            wait_state(3'd4, 400);
            $display("relocked at %0t", $time);
            show("status", 5'd1);
            $display("geared %0d", geared);

            // Send the wake command again in LOCK, with the longest wake lengths
            if ($test$plusargs("wake_write")) begin
                geared = 0;
                write_register(5'd7, 16'hffff);
                repeat (600) @(negedge ref_clock);
                $display("geared_after_write %0d", geared);
                show("status_after_write", 5'd1);
            end
            show("timeouts", 5'd19);
        end
        $display("done");
        $finish;
    end

endmodule
