// Loop decode and filter

module loop_core (
    input  logic              fb,
    input  logic              rst,
    input  logic [15:0]       q,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [1:0]        gear,
    input  logic              hold,
    input  logic              load,
    input  logic [9:0]        preset_fine,
    input  logic [15:0]       preset_integrator,
    input  logic [7:0]        lock_count,
    output logic [9:0]        fine,
    output logic [15:0]       integrator,
    output logic              locked,
    output logic signed [4:0] sample_error,
    output logic              sample_saturated
);

    logic signed [4:0] error;
    logic              saturated;
    logic              sample_valid;

    tdc_decode decode (
        .fb        (fb),
        .rst       (rst),
        .q         (q),
        .valid     (sample_valid),
        .error     (error),
        .saturated (saturated)
    );

    loop_filter filter (
        .fb                (fb),
        .rst               (rst),
        .error             (error),
        .saturated         (saturated),
        .kp                (kp),
        .ki                (ki),
        .gear              (gear),
        .hold              (hold),
        .load              (load),
        .preset_fine       (preset_fine),
        .preset_integrator (preset_integrator),
        .lock_count        (lock_count),
        .fine              (fine),
        .integrator        (integrator),
        .locked            (locked),
        .sample_valid      (sample_valid)
    );

    // Keep the last sample for readback and calibration
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            sample_error     <= 5'sd0;
            sample_saturated <= 1'b0;
        end else if (sample_valid) begin
            sample_error     <= error;
            sample_saturated <= saturated;
        end
    end

endmodule
