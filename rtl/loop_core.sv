// Loop datapath

module loop_core (
    input  logic              fb,
    input  logic              rst,
    input  logic [15:0]       q,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [1:0]        gear,
    input  logic              hold,
    input  logic              load,
    input  logic              clear_cycles,
    input  logic              clear_lock,
    input  logic [6:0]        weight,
    input  logic [9:0]        preset_fine,
    input  logic [21:0]       preset_integrator,
    input  logic [7:0]        lock_count,
    output logic [9:0]        fine,
    output logic [21:0]       integrator,
    output logic [5:0]        residue,
    output logic              locked,
    output logic              lost,
    output logic              valid,
    output logic signed [8:0] error,
    output logic              saturated,
    output logic signed [3:0] cycles,
    output logic signed [8:0] sample_error,
    output logic              sample_saturated
);

    logic signed [4:0] tdc_error;
    logic              tdc_saturated;
    logic              all_zeros;
    logic              all_ones;
    logic              falling_edge;
    logic [8:0]        low_count;
    logic [8:0]        high_count;
    logic signed [3:0] held;
    logic signed [1:0] zeros_step;
    logic signed [1:0] ones_step;
    logic              late;
    logic              known;
    logic              through;
    logic              slip;
    logic              sample;

    // Use the code at every edge but the first of a run and a preset load
    assign sample = valid && !load;

    tdc_decode decode (
        .fb        (fb),
        .rst       (rst),
        .q         (q),
        .valid     (sample),
        .restart   (load),
        .error     (tdc_error),
        .saturated (tdc_saturated),
        .all_zeros (all_zeros),
        .all_ones     (all_ones),
        .falling_edge (falling_edge),
        .low_count    (low_count),
        .high_count   (high_count),
        .late      (late),
        .known     (known),
        .through   (through)
    );

    cycle_counter counter (
        .fb        (fb),
        .rst       (rst),
        .valid     (sample),
        .restart   (load),
        .clear     (clear_cycles),
        .late      (late),
        .known     (known),
        .through   (through),
        .all_zeros (all_zeros),
        .all_ones  (all_ones),
        .held       (held),
        .zeros_step (zeros_step),
        .ones_step  (ones_step),
        .cycles    (cycles),
        .slip      (slip)
    );

    // Add whole cycles to the TDC error, in half steps
    assign error     = 9'(tdc_error) + {cycles, 5'd0};
    // A code that the TDC does not saturate counts no new cycle, so only the held count can
    // saturate its total
    assign saturated = tdc_saturated || held != 4'sd0;

    loop_filter filter (
        .fb                (fb),
        .rst               (rst),
        .low_count         (low_count),
        .high_count        (high_count),
        .all_zeros         (all_zeros),
        .all_ones          (all_ones),
        .falling_edge      (falling_edge),
        .late              (late),
        .held              (held),
        .zeros_step        (zeros_step),
        .ones_step         (ones_step),
        .weight            (weight),
        .kp                (kp),
        .ki                (ki),
        .gear              (gear),
        .hold              (hold),
        .load              (load),
        .preset_fine       (preset_fine),
        .preset_integrator (preset_integrator),
        .fine              (fine),
        .integrator        (integrator),
        .residue           (residue),
        .sample_valid      (valid)
    );

    lock_detect detector (
        .fb         (fb),
        .rst        (rst),
        .valid      (sample),
        .hold       (hold),
        .clear      (clear_lock),
        .error      (error),
        .saturated  (saturated),
        .slip       (slip),
        .lock_count (lock_count),
        .locked     (locked),
        .lost       (lost)
    );

    // Keep the last sample for readback
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            sample_error     <= 9'sd0;
            sample_saturated <= 1'b0;
        end else if (sample) begin
            sample_error     <= error;
            sample_saturated <= saturated;
        end
    end

endmodule
