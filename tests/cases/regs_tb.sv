// Register testbench: the register file alone, and the top after reset

`timescale 1ps / 1ps

module regs_tb;

    localparam int HALF = 1250;

    logic        clock = 1'b0;
    logic        reset = 1'b0;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic        taken = 1'b0;
    logic [15:0] rdata;
    logic [15:0] top_rdata;
    logic [15:0] fields [0:10];
    logic        config_written;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic        en;
    logic        div_rst;
    logic        locked;
    logic        cal_error;
    integer      file;
    integer      count;
    integer      where;
    integer      data;
    string       operation;
    string       path;

    regs unit (
        .clock             (clock),
        .reset             (reset),
        .addr              (addr),
        .wdata             (wdata),
        .we                (we),
        .rdata             (rdata),
        .standby           (),
        .recalibrate       (),
        .recalibrate_taken (taken),
        .alpha             (),
        .beta              (),
        .default_kp        (),
        .default_ki        (),
        .lock_count        (),
        .norm_samples      (),
        .wake4_length      (),
        .wake2_length      (),
        .kick              (),
        .track_enable      (),
        .track_dither      (),
        .track_shift       (),
        .track_min         (),
        .track_max         (),
        .timeout           (),
        .config_written    (config_written),
        .locked            (1'b1),
        .cal_error         (1'b0),
        .cal_done          (1'b1),
        .state             (3'd6),
        .in_standby        (1'b1),
        .timed_out         (1'b1),
        .timeouts          (8'd201),
        .timeout_state     (3'd3),
        .kp                (8'ha5),
        .ki                (8'h3c),
        .weight_now        (7'd37),
        .band              (6'd45),
        .fine              (10'd777),
        .integrator        (16'hbeef),
        .slope_sum         (-16'sd4321),
        .slope_pairs       (9'd301),
        .track_weight      (7'd93)
    );

    // The top with fb idle, so its codes stay at their reset values
    pll_logic top (
        .reset     (reset),
        .ref_clock (clock),
        .fb        (1'b0),
        .q         (16'h00ff),
        .addr      (addr),
        .wdata     (wdata),
        .we        (1'b0),
        .rdata     (top_rdata),
        .band      (band),
        .fine      (fine),
        .en        (en),
        .div_rst   (div_rst),
        .locked    (locked),
        .cal_error (cal_error)
    );

    always #HALF clock = !clock;

    // Run each line: "w addr data", "r addr", "take" or "top addr"
    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #(3 * HALF) reset = 1'b1;
        #(2 * HALF) reset = 1'b0;
        repeat (4) @(negedge clock);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d\n", operation, where, data);
            if (count != 3) $fatal(1, "bad stimulus line");
            @(negedge clock);
            addr = where[4:0];
            if (operation == "w") begin
                wdata = data[15:0];
                we = 1'b1;
                @(negedge clock);
                we = 1'b0;
                $display("written %0d %0d", where, config_written);
            end else if (operation == "take") begin
                taken = 1'b1;
                @(negedge clock);
                taken = 1'b0;
            end else if (operation == "r") begin
                #1 $display("read %0d %0d", where, rdata);
            end else begin
                #1 $display("top %0d %0d", where, top_rdata);
            end
        end
        $display("done");
        $finish;
    end

endmodule
