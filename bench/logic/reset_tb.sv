// PLL logic reset testbench

`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_HALF = 1250;
    localparam int FB_HALF  = 1237;
    localparam int CHECKS   = 300;

    logic        reset = 1'b0;
    logic        ref_clock = 1'b0;
    logic        fb = 1'b0;
    logic [15:0] q = 16'h00ff;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic        en;
    logic        div_rst;
    logic        locked;
    logic        cal_error;
    integer      unknown = 0;
    integer      checks = 0;
    integer      edges = 0;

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
    always #FB_HALF fb = !fb;

    // Present a new code after each falling edge of fb, around equal edges
    always @(negedge fb) begin
        edges = edges + 1;
        q <= 16'hffff >> (7 + edges % 3);
    end

    // Count every output bit group that is unknown, then every address of rdata
    task automatic check;
        if ((^band) === 1'bx) unknown = unknown + 1;
        if ((^fine) === 1'bx) unknown = unknown + 1;
        if ((^en) === 1'bx) unknown = unknown + 1;
        if ((^div_rst) === 1'bx) unknown = unknown + 1;
        if ((^locked) === 1'bx) unknown = unknown + 1;
        if ((^cal_error) === 1'bx) unknown = unknown + 1;
        for (int i = 0; i < 32; i++) begin
            addr = i[4:0];
            #1;
            if ((^rdata) === 1'bx) unknown = unknown + 1;
        end
        checks = checks + 1;
    endtask

    // Assert reset with both clocks running, check during and after it
    initial begin
        #(7 * REF_HALF + 300);
        reset = 1'b1;
        $display("reset asserted at %0t ps", $time);
        repeat (4) begin
            @(posedge ref_clock);
            #400 check();
        end
        #333 reset = 1'b0;
        $display("reset released at %0t ps", $time);
        repeat (CHECKS) begin
            @(posedge ref_clock);
            #400 check();
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
