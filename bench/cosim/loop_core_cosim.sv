// Loop core for ngspice co-simulation

`timescale 1ps / 1ps

module loop_core_cosim (
    input  logic [17:0] din,
    output logic [10:0] drive_n
);

    `include "loop_core_settings.svh"

    logic [17:0]       known;
    logic              fb;
    logic              rst;
    logic [15:0]       q;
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

    // Keep the last known level of each input through X
    // adc_bridge gives X between in_low and in_high, and 0 to X to 1 would clock
    // the filter twice on one edge of fb. Holding the last 0 or 1 gives the
    // inputs hysteresis between the two thresholds instead. Verilator is
    // two-state and its shim already drops X.
`ifdef VERILATOR
    assign known = din;
`else
    initial known = 18'd0;

    always @(din) begin
        for (int i = 0; i < 18; i++) begin
            if (din[i] === 1'b0 || din[i] === 1'b1) begin
                known[i] = din[i];
            end
        end
    end
`endif

    assign {fb, rst, q} = known;

    // Drive the complement so the kit inverter after each bridge restores it
    assign drive_n = ~{locked, fine};

    loop_core core (
        .fb                (fb),
        .rst               (rst),
        .q                 (q),
        .kp                (KP),
        .ki                (KI),
        .gear              (GEAR),
        .hold              (1'b0),
        .load              (1'b0),
        .clear_cycles      (1'b0),
        .clear_lock        (1'b0),
        .weight            (WEIGHT),
        .preset_fine       (PRESET_FINE),
        .preset_integrator ({PRESET_INTEGRATOR, 6'd0}),
        .lock_count        (LOCK_COUNT),
        .fine              (fine),
        .integrator        (integrator),
        .residue           (residue),
        .locked            (locked),
        .lost              (lost),
        .valid             (valid),
        .error             (error),
        .saturated         (saturated),
        .cycles            (cycles),
        .sample_error      (sample_error),
        .sample_saturated  (sample_saturated)
    );

    // Log every update with the digital side's own time
    always @(posedge fb) begin
        if (TRACE) begin
            $strobe("cosim %0t ps: fine %0d integrator %0d locked %0d sample %0d saturated %0d",
                    $time, fine, integrator[21:6], locked, sample_error, sample_saturated);
        end
    end

endmodule
