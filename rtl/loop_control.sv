// Loop control on fb

module loop_control (
    input  logic        fb,
    input  logic        reset,
    input  logic        rst,

    // Command from the sequencer, static while its toggle is pending
    input  logic        command_toggle,
    input  logic [2:0]  command_mode,
    input  logic        command_defaults,
    input  logic [127:0] command_config,
    output logic        command_ack,

    // Readback snapshot, held until the next toggle
    input  logic        snapshot_toggle,
    output logic        snapshot_ack,
    input  logic [9:0]  fine,
    input  logic [21:0] integrator,
    output logic [9:0]  snapshot_fine,
    output logic [21:0] snapshot_integrator,
    output logic [7:0]  snapshot_kp,
    output logic [7:0]  snapshot_ki,
    output logic [6:0]  snapshot_weight,
    output logic [6:0]  snapshot_track_weight,
    output logic [15:0] snapshot_sum,
    output logic [8:0]  snapshot_pairs,

    // Loop core and gain normalisation
    input  logic        valid,
    input  logic        calibrated,
    input  logic        calibration_failed,
    input  logic [7:0]  calibrated_kp,
    input  logic [7:0]  calibrated_ki,
    input  logic [6:0]  calibrated_weight,
    input  logic [15:0] calibrated_sum,
    input  logic [8:0]  calibrated_pairs,
    input  logic [6:0]  track_weight,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [1:0]  gear,
    output logic        hold,
    output logic        load,
    output logic        clear_cycles,
    output logic        clear_lock,
    output logic        normalise,
    output logic [6:0]  weight,
    output logic [15:0] kick,
    output logic [7:0]  lock_count,
    output logic [7:0]  norm_samples,
    output logic [15:0] alpha,
    output logic [15:0] beta,
    output logic        wake_done,

    // Gain tracking
    output logic        in_lock,
    output logic        track_enable,
    output logic        track_measure,
    output logic [1:0]  track_rate,
    output logic [1:0]  track_dither,
    output logic [4:0]  track_shift,
    output logic [6:0]  track_min,
    output logic [6:0]  track_max
);

    localparam logic [2:0] OPEN      = 3'd0;
    localparam logic [2:0] ACQUIRE   = 3'd1;
    localparam logic [2:0] NORMALISE = 3'd2;
    localparam logic [2:0] LOCK      = 3'd3;
    localparam logic [2:0] HOLD      = 3'd4;
    localparam logic [2:0] WAKE      = 3'd5;

    // Register defaults: tracking on with a measured start, dither 1 at one edge in 8, shift 22
    // and weights 8 to 127, kp 27, ki 33, their weight 64, kick 2048, lock count 64, 64 samples,
    // wake 128 and 96
    localparam logic [127:0] CONFIG_RESET = {2'd3, 1'b1, 1'b1, 2'd1, 5'd22, 7'd8, 7'd127, 8'd27, 8'd33, 7'd64,
                                             16'd2048, 8'd64, 8'd64, 8'd128, 8'd96, 16'd3703,
                                             16'd3347};

    logic        command_seen;
    logic        snapshot_seen;
    logic        capture;
    logic [2:0]  mode;
    logic [127:0] settings;
    logic [7:0]  wake4_length;
    logic [7:0]  wake2_length;
    logic [8:0]  wake_cycles;
    logic [8:0]  wake_total;
    logic        wake_armed;
    logic        cold_acquire;
    logic [7:0]  unused_kp;
    logic [7:0]  unused_ki;
    logic [6:0]  unused_weight;

    synchroniser command_synchroniser (
        .clock (fb),
        .reset (reset),
        .in    (command_toggle),
        .out   (command_seen)
    );

    synchroniser snapshot_synchroniser (
        .clock (fb),
        .reset (reset),
        .in    (snapshot_toggle),
        .out   (snapshot_seen)
    );

    assign {track_rate, track_measure, track_enable, track_dither, track_shift, track_min, track_max, unused_kp, unused_ki,
            unused_weight, kick, lock_count, norm_samples, wake4_length, wake2_length, alpha,
            beta} = settings;

    // Take a command on its toggle, and at the first edge of every run
    // The sequencer sets the wake command while fb is stopped and div_rst is high,
    // so the bus is static when the first edge after release reads it.
    assign capture = command_seen != command_ack || !valid;

    always_ff @(posedge fb or posedge reset) begin
        if (reset) begin
            command_ack  <= 1'b0;
            mode         <= OPEN;
            settings     <= CONFIG_RESET;
            kp           <= 8'd27;
            ki           <= 8'd33;
            weight       <= 7'd64;
            cold_acquire <= 1'b1;
        end else begin
            if (calibrated && !calibration_failed) begin
                kp     <= calibrated_kp;
                ki     <= calibrated_ki;
                weight <= calibrated_weight;
            end
            if (capture) begin
                command_ack  <= command_seen;
                mode         <= command_mode;
                settings     <= command_config;
                cold_acquire <= command_defaults;
                // The sequencer sends the weight of the default kp with it
                if (command_defaults) begin
                    kp     <= command_config[102:95];
                    ki     <= command_config[94:87];
                    weight <= command_config[86:80];
                end
            end
        end
    end

    // Decode the mode
    assign load         = mode == OPEN;
    assign hold         = mode == NORMALISE || mode == HOLD;
    assign normalise    = mode == NORMALISE;
    assign clear_cycles = mode == OPEN;
    assign clear_lock   = mode == OPEN || (capture && command_mode != mode);

    // Track the gain in LOCK, and in WAKE once its schedule has ended at gear 1
    assign in_lock = mode == LOCK || (mode == WAKE && wake_done);

    // Step the wake gear down from 4x to 2x to 1x, counted in loop updates
    assign wake_total = {1'b0, wake4_length} + {1'b0, wake2_length};

    // Acquire at 4x with the command that loads the default gains, and at 2x in a relock
    // The defaults are about a third of the slow corner's gains and also the gains in lock after
    // a failed fit, so the gear raises the cold acquisition's gain instead of them. Of the
    // ACQUIRE commands only the one after a search carries the defaults, and its resends too.
    always_comb begin
        if (mode == ACQUIRE) begin
            gear = cold_acquire ? 2'd2 : 2'd1;
        end else if (mode == WAKE && wake_armed && wake_cycles < {1'b0, wake4_length}) begin
            gear = 2'd2;
        end else if (mode == WAKE && wake_armed && wake_cycles < wake_total) begin
            gear = 2'd1;
        end else begin
            gear = 2'd0;
        end
    end

    // Arm the wake gears at the first edge of a wake and disarm them when the schedule ends
    // The sequencer keeps the wake mode in LOCK, so a command sent again there must not
    // bring the gears back, even with longer lengths in its settings.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            wake_cycles <= 9'd0;
            wake_armed  <= 1'b0;
            wake_done   <= 1'b0;
        end else if (!valid) begin
            wake_armed <= command_mode == WAKE;
        end else if (mode != WAKE) begin
            wake_armed <= 1'b0;
        end else if (wake_armed) begin
            wake_cycles <= wake_cycles + 9'd1;
            // Compare in 10 bits, so the largest total of 510 fits
            if ({1'b0, wake_cycles} + 10'd1 >= {1'b0, wake_total}) begin
                wake_armed <= 1'b0;
                wake_done  <= 1'b1;
            end
        end
    end

    // Hold a snapshot for the reference side until it asks again
    always_ff @(posedge fb or posedge reset) begin
        if (reset) begin
            snapshot_ack          <= 1'b0;
            snapshot_fine         <= 10'd512;
            snapshot_integrator   <= 22'd512 << 12;
            snapshot_kp           <= 8'd27;
            snapshot_ki           <= 8'd33;
            snapshot_weight       <= 7'd64;
            snapshot_track_weight <= 7'd64;
            snapshot_sum          <= 16'd0;
            snapshot_pairs        <= 9'd0;
        end else if (snapshot_seen != snapshot_ack) begin
            snapshot_ack          <= snapshot_seen;
            snapshot_fine         <= fine;
            snapshot_integrator   <= integrator;
            snapshot_kp           <= kp;
            snapshot_ki           <= ki;
            snapshot_weight       <= weight;
            snapshot_track_weight <= track_weight;
            snapshot_sum          <= calibrated_sum;
            snapshot_pairs        <= calibrated_pairs;
        end
    end

endmodule
