// PLL logic stand-in with one output never reset

module pll_logic (
    input  logic        reset,
    input  logic        ref_clock,
    input  logic        fb,
    input  logic [15:0] q,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic        en,
    output logic        div_rst,
    output logic        locked,
    output logic        cal_error
);

    logic [15:0] word;

    always_ff @(posedge ref_clock or posedge reset) begin
        if (reset) begin
            word <= 16'd0;
        end else if (we) begin
            word <= wdata;
        end
    end

    // The lock flag has no reset and no input that ever sets it
    always_ff @(posedge fb) begin
        locked <= locked;
    end

    assign rdata     = addr == 5'd0 ? word : {q[15:5], addr};
    assign band      = 6'd32;
    assign fine      = 10'd512;
    assign en        = !reset;
    assign div_rst   = reset;
    assign cal_error = 1'b0;

endmodule
