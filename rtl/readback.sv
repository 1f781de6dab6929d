// Readback of the fb side

module readback (
    input  logic        clock,
    input  logic        reset,
    input  logic        ack,
    output logic        toggle,
    output logic        captured,
    input  logic [9:0]  fb_fine,
    input  logic [21:0] fb_integrator,
    input  logic [7:0]  fb_kp,
    input  logic [7:0]  fb_ki,
    input  logic [6:0]  fb_weight,
    input  logic [6:0]  fb_track_weight,
    input  logic [15:0] fb_sum,
    input  logic [8:0]  fb_pairs,
    output logic [9:0]  fine,
    output logic [21:0] integrator,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [6:0]  weight,
    output logic [6:0]  track_weight,
    output logic [15:0] sum,
    output logic [8:0]  pairs
);

    // Copy the snapshot once its acknowledge is back, then ask for the next one
    // The fb side changes the snapshot only after it sees the new toggle, two fb
    // edges after this copy at the earliest.
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            toggle       <= 1'b0;
            captured     <= 1'b0;
            fine         <= 10'd512;
            integrator   <= 22'd512 << 12;
            kp           <= 8'd27;
            ki           <= 8'd33;
            weight       <= 7'd64;
            track_weight <= 7'd64;
            sum          <= 16'd0;
            pairs        <= 9'd0;
        end else begin
            captured <= 1'b0;
            if (ack == toggle) begin
                toggle       <= !toggle;
                captured     <= 1'b1;
                fine         <= fb_fine;
                integrator   <= fb_integrator;
                kp           <= fb_kp;
                ki           <= fb_ki;
                weight       <= fb_weight;
                track_weight <= fb_track_weight;
                sum          <= fb_sum;
                pairs        <= fb_pairs;
            end
        end
    end

endmodule
