// PLL logic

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

    // Reference side
    logic        ref_reset;
    logic        standby_request;
    logic        recalibrate;
    logic        recalibrate_taken;
    logic        config_written;
    logic [15:0] alpha_register;
    logic [15:0] beta_register;
    logic [7:0]  default_kp;
    logic [7:0]  default_ki;
    logic [7:0]  lock_count_register;
    logic [7:0]  norm_samples_register;
    logic [7:0]  wake4_length;
    logic [7:0]  wake2_length;
    logic [15:0] kick_register;
    logic        track_enable_register;
    logic        track_measure_register;
    logic [1:0]  track_rate_register;
    logic [1:0]  track_dither_register;
    logic [4:0]  track_shift_register;
    logic [6:0]  track_min_register;
    logic [6:0]  track_max_register;
    logic [15:0] timeout_register;
    logic        timed_out;
    logic [7:0]  timeouts;
    logic [2:0]  timeout_state;
    logic [6:0]  default_weight;
    logic        default_weight_ready;
    logic [127:0] settings;
    logic        search_start;
    logic        search_done;
    logic [9:0]  fb_count;
    logic        command_toggle;
    logic [2:0]  command_mode;
    logic        command_defaults;
    logic [127:0] command_config;
    logic [9:0]  preset_fine;
    logic [21:0] preset_integrator;
    logic        cal_done;
    logic [2:0]  state;
    logic        in_standby;
    logic        snapshot_toggle;
    logic        captured;
    logic [9:0]  readback_fine;
    logic [21:0] readback_integrator;
    logic [7:0]  readback_kp;
    logic [7:0]  readback_ki;
    logic [6:0]  readback_weight;
    logic [6:0]  readback_track_weight;
    logic [15:0] readback_sum;
    logic [8:0]  readback_pairs;
    logic        command_ack_seen;
    logic        snapshot_ack_seen;
    logic        locked_seen;
    logic        lost_seen;
    logic        wake_done_seen;
    logic        calibrated_seen;
    logic        calibration_failed_seen;

    // fb side
    logic        run_reset;
    logic [9:0]  fb_gray;
    logic        command_ack;
    logic        snapshot_ack;
    logic [9:0]  snapshot_fine;
    logic [21:0] snapshot_integrator;
    logic [7:0]  snapshot_kp;
    logic [7:0]  snapshot_ki;
    logic [6:0]  snapshot_weight;
    logic [6:0]  snapshot_track_weight;
    logic [15:0] snapshot_sum;
    logic [8:0]  snapshot_pairs;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [1:0]  gear;
    logic        hold;
    logic        load;
    logic        clear_cycles;
    logic        clear_lock;
    logic        normalise;
    logic [6:0]  weight;
    logic [6:0]  filter_weight;
    logic [6:0]  unit_weight;
    logic [15:0] kick;
    logic [7:0]  lock_count;
    logic [7:0]  norm_samples;
    logic [15:0] alpha;
    logic [15:0] beta;
    logic        wake_done;
    logic [9:0]  core_fine;
    logic [21:0] integrator;
    logic [5:0]  unused_residue;
    logic        core_locked;
    logic        lost;
    logic        valid;
    logic signed [8:0] error;
    logic        saturated;
    logic signed [3:0] unused_cycles;
    logic signed [8:0] unused_sample_error;
    logic        unused_sample_saturated;
    logic        walking;
    logic [9:0]  walk_fine;
    logic        calibrated;
    logic        calibration_failed;
    logic [7:0]  calibrated_kp;
    logic [7:0]  calibrated_ki;
    logic [6:0]  calibrated_weight;
    logic [15:0] calibrated_sum;
    logic [8:0]  calibrated_pairs;
    logic        in_lock;
    logic        track_enable;
    logic        track_measure;
    logic [1:0]  track_rate;
    logic [1:0]  track_dither;
    logic [4:0]  track_shift;
    logic [6:0]  track_min;
    logic [6:0]  track_max;
    logic [9:0]  tracked_fine;

    reset_synchroniser ref_reset_synchroniser (
        .clock        (ref_clock),
        .reset        (reset),
        .synchronised (ref_reset)
    );

    // Reset the fb side's per-run state with the divider
    // div_rst rises and falls only while fb is stopped, so no fb edge races it.
    assign run_reset = reset | div_rst;

    regs registers (
        .clock             (ref_clock),
        .reset             (ref_reset),
        .addr              (addr),
        .wdata             (wdata),
        .we                (we),
        .rdata             (rdata),
        .standby           (standby_request),
        .recalibrate       (recalibrate),
        .recalibrate_taken (recalibrate_taken),
        .alpha             (alpha_register),
        .beta              (beta_register),
        .default_kp        (default_kp),
        .default_ki        (default_ki),
        .lock_count        (lock_count_register),
        .norm_samples      (norm_samples_register),
        .wake4_length      (wake4_length),
        .wake2_length      (wake2_length),
        .kick              (kick_register),
        .track_enable      (track_enable_register),
        .track_measure     (track_measure_register),
        .track_rate        (track_rate_register),
        .track_dither      (track_dither_register),
        .track_shift       (track_shift_register),
        .track_min         (track_min_register),
        .track_max         (track_max_register),
        .timeout           (timeout_register),
        .config_written    (config_written),
        .locked            (locked),
        .cal_error         (cal_error),
        .cal_done          (cal_done),
        .state             (state),
        .in_standby        (in_standby),
        .timed_out         (timed_out),
        .timeouts          (timeouts),
        .timeout_state     (timeout_state),
        .kp                (readback_kp),
        .ki                (readback_ki),
        .weight_now        (readback_weight),
        .band              (band),
        .fine              (readback_fine),
        .integrator        (readback_integrator[21:6]),
        .slope_sum         (readback_sum),
        .slope_pairs       (readback_pairs),
        .track_weight      (readback_track_weight)
    );

    // Weigh the +-1 codes for the default kp, so a command carries both
    weight_divider default_weight_divider (
        .clock  (ref_clock),
        .reset  (ref_reset),
        .kick   (kick_register),
        .kp     (default_kp),
        .weight (default_weight),
        .ready  (default_weight_ready)
    );

    assign settings = {track_rate_register, track_measure_register, track_enable_register, track_dither_register, track_shift_register,
                       track_min_register, track_max_register, default_kp, default_ki,
                       default_weight, kick_register, lock_count_register, norm_samples_register,
                       wake4_length, wake2_length, alpha_register, beta_register};

    // Count fb in Gray code and carry the count into ref
    gray_counter #(.WIDTH(10)) fb_counter (
        .clock (fb),
        .reset (reset),
        .gray  (fb_gray)
    );

    gray_synchroniser #(.WIDTH(10)) fb_count_synchroniser (
        .clock (ref_clock),
        .reset (ref_reset),
        .gray  (fb_gray),
        .count (fb_count)
    );

    band_search search (
        .clock    (ref_clock),
        .reset    (ref_reset),
        .start    (search_start),
        .fb_count (fb_count),
        .band     (band),
        .done     (search_done)
    );

    // Bring the fb side's status levels into ref
    synchroniser #(.WIDTH(7)) status_synchroniser (
        .clock (ref_clock),
        .reset (ref_reset),
        .in    ({command_ack, snapshot_ack, core_locked, lost, wake_done, calibrated,
                 calibration_failed}),
        .out   ({command_ack_seen, snapshot_ack_seen, locked_seen, lost_seen, wake_done_seen,
                 calibrated_seen, calibration_failed_seen})
    );

    sequencer control (
        .clock                 (ref_clock),
        .reset                 (ref_reset),
        .standby_request       (standby_request),
        .recalibrate           (recalibrate),
        .config_written        (config_written),
        .settings              (settings),
        .settings_ready        (default_weight_ready),
        .timeout               (timeout_register),
        .recalibrate_taken     (recalibrate_taken),
        .search_start          (search_start),
        .search_done           (search_done),
        .command_ack           (command_ack_seen),
        .fb_locked             (locked_seen),
        .fb_lost               (lost_seen),
        .fb_wake_done          (wake_done_seen),
        .fb_calibrated         (calibrated_seen),
        .fb_calibration_failed (calibration_failed_seen),
        .captured              (captured),
        .captured_fine         (readback_fine),
        .captured_integrator   (readback_integrator),
        .command_toggle        (command_toggle),
        .command_mode          (command_mode),
        .command_defaults      (command_defaults),
        .command_config        (command_config),
        .preset_fine           (preset_fine),
        .preset_integrator     (preset_integrator),
        .en                    (en),
        .div_rst               (div_rst),
        .locked                (locked),
        .cal_done              (cal_done),
        .cal_error             (cal_error),
        .state                 (state),
        .in_standby            (in_standby),
        .timed_out             (timed_out),
        .timeouts              (timeouts),
        .timeout_state         (timeout_state)
    );

    readback snapshot (
        .clock           (ref_clock),
        .reset           (ref_reset),
        .ack             (snapshot_ack_seen),
        .toggle          (snapshot_toggle),
        .captured        (captured),
        .fb_fine         (snapshot_fine),
        .fb_integrator   (snapshot_integrator),
        .fb_kp           (snapshot_kp),
        .fb_ki           (snapshot_ki),
        .fb_weight       (snapshot_weight),
        .fb_track_weight (snapshot_track_weight),
        .fb_sum          (snapshot_sum),
        .fb_pairs        (snapshot_pairs),
        .fine            (readback_fine),
        .integrator      (readback_integrator),
        .kp              (readback_kp),
        .ki              (readback_ki),
        .weight          (readback_weight),
        .track_weight    (readback_track_weight),
        .sum             (readback_sum),
        .pairs           (readback_pairs)
    );

    loop_control fb_control (
        .fb                    (fb),
        .reset                 (reset),
        .rst                   (run_reset),
        .command_toggle        (command_toggle),
        .command_mode          (command_mode),
        .command_defaults      (command_defaults),
        .command_config        (command_config),
        .command_ack           (command_ack),
        .snapshot_toggle       (snapshot_toggle),
        .snapshot_ack          (snapshot_ack),
        .fine                  (fine),
        .integrator            (integrator),
        .snapshot_fine         (snapshot_fine),
        .snapshot_integrator   (snapshot_integrator),
        .snapshot_kp           (snapshot_kp),
        .snapshot_ki           (snapshot_ki),
        .snapshot_weight       (snapshot_weight),
        .snapshot_track_weight (snapshot_track_weight),
        .snapshot_sum          (snapshot_sum),
        .snapshot_pairs        (snapshot_pairs),
        .valid                 (valid),
        .calibrated            (calibrated),
        .calibration_failed    (calibration_failed),
        .calibrated_kp         (calibrated_kp),
        .calibrated_ki         (calibrated_ki),
        .calibrated_weight     (calibrated_weight),
        .calibrated_sum        (calibrated_sum),
        .calibrated_pairs      (calibrated_pairs),
        .track_weight          (filter_weight),
        .kp                    (kp),
        .ki                    (ki),
        .gear                  (gear),
        .hold                  (hold),
        .load                  (load),
        .clear_cycles          (clear_cycles),
        .clear_lock            (clear_lock),
        .normalise             (normalise),
        .weight                (weight),
        .kick                  (kick),
        .lock_count            (lock_count),
        .norm_samples          (norm_samples),
        .alpha                 (alpha),
        .beta                  (beta),
        .wake_done             (wake_done),
        .in_lock               (in_lock),
        .track_enable          (track_enable),
        .track_measure         (track_measure),
        .track_rate            (track_rate),
        .track_dither          (track_dither),
        .track_shift           (track_shift),
        .track_min             (track_min),
        .track_max             (track_max)
    );

    loop_core core (
        .fb                (fb),
        .rst               (run_reset),
        .q                 (q),
        .kp                (kp),
        .ki                (ki),
        .gear              (gear),
        .hold              (hold),
        .load              (load),
        .clear_cycles      (clear_cycles),
        .clear_lock        (clear_lock),
        .weight            (unit_weight),
        .preset_fine       (preset_fine),
        .preset_integrator (preset_integrator),
        .lock_count        (lock_count),
        .fine              (core_fine),
        .integrator        (integrator),
        .residue           (unused_residue),
        .locked            (core_locked),
        .lost              (lost),
        .valid             (valid),
        .error             (error),
        .saturated         (saturated),
        .cycles            (unused_cycles),
        .sample_error      (unused_sample_error),
        .sample_saturated  (unused_sample_saturated)
    );

    gain_norm normalisation (
        .fb         (fb),
        .rst        (reset),
        .enable     (normalise),
        .valid      (valid),
        .error      (error),
        .saturated  (saturated),
        .integrator (integrator),
        .alpha      (alpha),
        .beta       (beta),
        .samples    (norm_samples),
        .kick       (kick),
        .walking    (walking),
        .walk_fine  (walk_fine),
        .done       (calibrated),
        .failed     (calibration_failed),
        .kp         (calibrated_kp),
        .ki         (calibrated_ki),
        .weight     (calibrated_weight),
        .sum        (calibrated_sum),
        .pairs      (calibrated_pairs)
    );

    // Trim the weight of the +-1 codes in lock, with a dither on the fine code
    // The weight from normalisation applies until tracking first runs after it. A new
    // normalisation, or the open loop of a recalibration, starts the tracking afresh.
    gain_track tracking (
        .fb           (fb),
        .reset        (reset),
        .rst          (run_reset),
        .valid        (valid),
        .in_lock      (in_lock),
        .restart      (normalise || load),
        .q            (q),
        .saturated    (saturated),
        .kp           (kp),
        .alpha        (alpha),
        .start_weight (weight),
        .enable       (track_enable),
        .measure      (track_measure),
        .rate         (track_rate),
        .dither       (track_dither),
        .shift        (track_shift),
        .weight_min   (track_min),
        .weight_max   (track_max),
        .filter_fine  (core_fine),
        .fine         (tracked_fine),
        .weight       (filter_weight),
        .unit_weight  (unit_weight)
    );

    // Drive the DAC from the walk while normalising
    assign fine = walking ? walk_fine : tracked_fine;

endmodule
