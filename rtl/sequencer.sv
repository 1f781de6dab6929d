// Start-up, standby and wake sequencer

module sequencer (
    input  logic        clock,
    input  logic        reset,

    // Registers
    input  logic        standby_request,
    input  logic        recalibrate,
    input  logic        config_written,
    input  logic [127:0] settings,
    input  logic        settings_ready,
    input  logic [15:0] timeout,
    output logic        recalibrate_taken,

    // Band search
    output logic        search_start,
    input  logic        search_done,

    // fb side, synchronised
    input  logic        command_ack,
    input  logic        fb_locked,
    input  logic        fb_lost,
    input  logic        fb_wake_done,
    input  logic        fb_calibrated,
    input  logic        fb_calibration_failed,

    // Readback
    input  logic        captured,
    input  logic [9:0]  captured_fine,
    input  logic [21:0] captured_integrator,

    // Command to the fb side
    output logic        command_toggle,
    output logic [2:0]  command_mode,
    output logic        command_defaults,
    output logic [127:0] command_config,

    // Codes loaded at the first fb edge of a run
    output logic [9:0]  preset_fine,
    output logic [21:0] preset_integrator,

    output logic        en,
    output logic        div_rst,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_error,
    output logic [2:0]  state,
    output logic        in_standby,

    // Timeouts of the waits on the loop
    output logic        timed_out,
    output logic [7:0]  timeouts,
    output logic [2:0]  timeout_state
);

    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] SEARCH    = 3'd1;
    localparam logic [2:0] ACQUIRE   = 3'd2;
    localparam logic [2:0] NORMALISE = 3'd3;
    localparam logic [2:0] LOCK      = 3'd4;
    localparam logic [2:0] STANDBY   = 3'd5;
    localparam logic [2:0] WAKE      = 3'd6;

    localparam logic [2:0] MODE_OPEN      = 3'd0;
    localparam logic [2:0] MODE_ACQUIRE   = 3'd1;
    localparam logic [2:0] MODE_NORMALISE = 3'd2;
    localparam logic [2:0] MODE_LOCK      = 3'd3;
    localparam logic [2:0] MODE_HOLD      = 3'd4;
    localparam logic [2:0] MODE_WAKE      = 3'd5;

    localparam logic [127:0] CONFIG_RESET = {2'd3, 1'b1, 1'b1, 2'd1, 5'd22, 7'd8, 7'd127, 8'd27, 8'd33, 7'd64,
                                             16'd2048, 8'd64, 8'd64, 8'd128, 8'd96, 16'd3703,
                                             16'd3347};

    logic       stop_divider;
    logic [2:0] step;
    logic [1:0] settle;
    logic [1:0] delay;
    logic       config_pending;
    logic       pending;
    logic       ready;
    logic       issue;
    logic [2:0] issue_mode;
    logic       issue_defaults;
    logic       cold;
    logic       changing;
    logic       search_seen;
    logic       search_event;
    logic       snapshot_seen;
    logic       snapshot_event;
    logic       timed;
    logic [2:0] timed_state;
    logic [19:0] timer;
    logic [15:0] timeout_limit;
    logic       expired;

    // A command is done two cycles after its acknowledge, so every fb status level
    // that changed with the acknowledge has passed its own synchroniser by then.
    assign pending    = command_toggle != command_ack;
    assign ready      = !pending && settle == 2'd2 && !issue;
    assign in_standby = state == STANDBY;
    assign cold       = !cal_done;

    // Keep each one-cycle event until it is taken
    // A write to GAINS or KICK holds settings_ready low for up to 7 cycles, so a
    // done pulse tested only in its own cycle could pass unseen.
    assign search_event   = search_done || search_seen;
    assign snapshot_event = captured || snapshot_seen;

    // Time the waits on the loop's own events
    // STANDBY's hold for the wake request and LOCK are never timed, because a timeout
    // there would drop the retained codes and make the next wake a cold start. LOCK
    // times only the acknowledge of its own commands.
    always_comb begin
        case (state)
            SEARCH, ACQUIRE, NORMALISE, WAKE: timed = 1'b1;
            LOCK:                             timed = pending;
            STANDBY:                          timed = step < 3'd2;
            default:                          timed = 1'b0;
        endcase
    end

    assign timeout_limit = timeout == 16'd0 ? 16'd1 : timeout;
    assign expired       = timed && timer[19:4] >= timeout_limit;

    // Decide the next command
    // Wait for the weight of the default kp, which follows a write to GAINS or KICK
    // by a few cycles, so a command never carries a stale one.
    always_comb begin
        issue          = 1'b0;
        issue_mode     = command_mode;
        issue_defaults = 1'b0;
        if (settle == 2'd2 && !pending && settings_ready && !expired) begin
            case (state)
                SEARCH: if (step == 3'd1 && search_event) begin
                    issue          = 1'b1;
                    issue_mode     = MODE_ACQUIRE;
                    issue_defaults = 1'b1;
                end
                ACQUIRE: if (recalibrate) begin
                    issue      = 1'b1;
                    issue_mode = MODE_OPEN;
                end else if (fb_locked) begin
                    issue      = 1'b1;
                    issue_mode = cold ? MODE_NORMALISE : MODE_LOCK;
                end else if (config_pending) begin
                    issue          = 1'b1;
                    issue_defaults = command_defaults;
                end
                NORMALISE: if (fb_calibrated && delay == 2'd2) begin
                    issue      = 1'b1;
                    issue_mode = MODE_LOCK;
                end
                LOCK: if (fb_lost) begin
                    issue      = 1'b1;
                    issue_mode = MODE_ACQUIRE;
                end else if (recalibrate) begin
                    issue      = 1'b1;
                    issue_mode = MODE_OPEN;
                end else if (standby_request) begin
                    issue      = 1'b1;
                    issue_mode = MODE_HOLD;
                end else if (config_pending) begin
                    issue = 1'b1;
                end
                WAKE: if (fb_lost) begin
                    issue      = 1'b1;
                    issue_mode = MODE_ACQUIRE;
                end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state             <= RESET;
            step              <= 3'd0;
            settle            <= 2'd2;
            delay             <= 2'd0;
            config_pending    <= 1'b0;
            command_toggle    <= 1'b0;
            command_mode      <= MODE_OPEN;
            command_defaults  <= 1'b1;
            command_config    <= CONFIG_RESET;
            preset_fine       <= 10'd512;
            preset_integrator <= 22'd512 << 12;
            en                <= 1'b0;
            stop_divider      <= 1'b1;
            locked            <= 1'b0;
            cal_done          <= 1'b0;
            cal_error         <= 1'b0;
            search_start      <= 1'b0;
            recalibrate_taken <= 1'b0;
            changing          <= 1'b0;
            search_seen       <= 1'b0;
            snapshot_seen     <= 1'b0;
            timed_state       <= RESET;
            timer             <= 20'd0;
            timed_out         <= 1'b0;
            timeouts          <= 8'd0;
            timeout_state     <= RESET;
        end else begin
            search_start      <= 1'b0;
            recalibrate_taken <= 1'b0;

            if (pending) begin
                settle <= 2'd0;
            end else if (settle != 2'd2) begin
                settle <= settle + 2'd1;
            end

            if (config_written) begin
                config_pending <= 1'b1;
            end

            // Count the cycles of a timed wait from its start
            timed_state <= state;
            if (!timed || state != timed_state) begin
                timer <= 20'd0;
            end else begin
                timer <= timer + 20'd1;
            end

            // Latch the one-cycle events; a new search forgets an old done
            if (search_start) begin
                search_seen <= 1'b0;
            end else if (search_done) begin
                search_seen <= 1'b1;
            end
            if (captured) begin
                snapshot_seen <= 1'b1;
            end

            // Restart the sequence from a stopped divider, as after reset
            if (expired) begin
                recalibrate_taken <= recalibrate;
                timed_out         <= 1'b1;
                if (timeouts != 8'hff) begin
                    timeouts <= timeouts + 8'd1;
                end
                timeout_state     <= state;
                state             <= RESET;
                step              <= 3'd0;
                delay             <= 2'd0;
                en                <= 1'b0;
                stop_divider      <= 1'b1;
                locked            <= 1'b0;
                changing          <= 1'b0;
                cal_done          <= 1'b0;
                cal_error         <= 1'b0;
                preset_fine       <= 10'd512;
                preset_integrator <= 22'd512 << 12;
                search_seen       <= 1'b0;
                snapshot_seen     <= 1'b0;
            end else begin
                // Show lock only once a change of mode has cleared the fb side's count
                locked <= fb_locked && !changing && (state == LOCK || state == WAKE);
                if (ready) begin
                    changing <= 1'b0;
                end
                if (state == LOCK) begin
                    timed_out <= 1'b0;
                end

                // Send the command; its fields stay static until the acknowledge
                if (issue) begin
                    command_toggle   <= !command_toggle;
                    command_mode     <= issue_mode;
                    command_defaults <= issue_defaults;
                    command_config   <= settings;
                    config_pending   <= config_written;
                    settle           <= 2'd0;
                    changing         <= issue_mode != command_mode;
                end

                case (state)
                    // Set the open command while fb is stopped, with no toggle
                    // Its settings follow the registers only while the weight is ready, so the
                    // weight on the bus always belongs to the kp and kick beside it. Stay stopped
                    // for three cycles, so the fb side's cleared status has passed its
                    // synchronisers after a timeout, then release the divider on a falling edge
                    // and enable at the next rising edge.
                    RESET: begin
                        command_mode     <= MODE_OPEN;
                        command_defaults <= 1'b1;
                        if (settings_ready) begin
                            command_config <= settings;
                        end
                        if (delay != 2'd2) begin
                            delay <= delay + 2'd1;
                        end else if (step == 3'd0) begin
                            stop_divider <= 1'b0;
                            step         <= 3'd1;
                        end else begin
                            en    <= 1'b1;
                            state <= SEARCH;
                            step  <= 3'd0;
                        end
                    end

                    // Search once the open loop is in force
                    SEARCH: begin
                        if (step == 3'd0 && ready) begin
                            search_start <= 1'b1;
                            step         <= 3'd1;
                        end else if (issue) begin
                            search_seen <= 1'b0;
                            state       <= ACQUIRE;
                            step        <= 3'd0;
                        end
                    end

                    ACQUIRE: begin
                        if (issue && issue_mode == MODE_OPEN) begin
                            recalibrate_taken <= 1'b1;
                            cal_done          <= 1'b0;
                            cal_error         <= 1'b0;
                            preset_fine       <= 10'd512;
                            preset_integrator <= 22'd512 << 12;
                            state             <= SEARCH;
                            step              <= 3'd0;
                        end else if (issue && issue_mode == MODE_NORMALISE) begin
                            state <= NORMALISE;
                            delay <= 2'd0;
                        end else if (issue && issue_mode == MODE_LOCK) begin
                            state <= LOCK;
                        end
                    end

                    // Read the failure flag two cycles after done, past its own synchroniser
                    NORMALISE: begin
                        if (ready && fb_calibrated && delay != 2'd2) begin
                            delay <= delay + 2'd1;
                        end
                        if (issue) begin
                            cal_done  <= 1'b1;
                            cal_error <= fb_calibration_failed;
                            state     <= LOCK;
                        end
                    end

                    LOCK: begin
                        if (issue && issue_mode == MODE_ACQUIRE) begin
                            state <= ACQUIRE;
                        end else if (issue && issue_mode == MODE_OPEN) begin
                            recalibrate_taken <= 1'b1;
                            cal_done          <= 1'b0;
                            cal_error         <= 1'b0;
                            preset_fine       <= 10'd512;
                            preset_integrator <= 22'd512 << 12;
                            state             <= SEARCH;
                            step              <= 3'd0;
                        end else if (issue && issue_mode == MODE_HOLD) begin
                            state <= STANDBY;
                            step  <= 3'd0;
                            delay <= 2'd0;
                        end
                    end

                    STANDBY: begin
                        case (step)
                            // Wait for the hold, then for a snapshot asked for after it
                            // Only snapshots copied after the hold was seen count.
                            3'd0: if (ready) begin
                                step          <= 3'd1;
                                delay         <= 2'd0;
                                snapshot_seen <= 1'b0;
                            end
                            3'd1: if (snapshot_event) begin
                                snapshot_seen <= 1'b0;
                                if (delay == 2'd1) begin
                                    preset_fine       <= captured_fine;
                                    preset_integrator <= captured_integrator;
                                    en                <= 1'b0;
                                    stop_divider      <= 1'b1;
                                    step              <= 3'd2;
                                end else begin
                                    delay <= delay + 2'd1;
                                end
                            end
                            // Set the wake command while fb is stopped, with no toggle
                            3'd2: begin
                                command_mode     <= MODE_WAKE;
                                command_defaults <= 1'b0;
                                command_config   <= settings;
                                config_pending   <= config_written;
                                delay            <= 2'd0;
                                step             <= 3'd3;
                            end
                            // Stay stopped for at least three cycles, so the fb side's
                            // cleared status has passed its synchronisers before the wake.
                            // Then release the divider on the falling edge before the wake edge.
                            3'd3: if (delay != 2'd2) begin
                                delay <= delay + 2'd1;
                            end else if (!standby_request) begin
                                stop_divider <= 1'b0;
                                step         <= 3'd4;
                            end
                            // Enable at the wake edge
                            default: begin
                                en    <= 1'b1;
                                state <= WAKE;
                                step  <= 3'd0;
                            end
                        endcase
                    end

                    WAKE: begin
                        if (issue) begin
                            state <= ACQUIRE;
                        end else if (ready && fb_wake_done) begin
                            state <= LOCK;
                        end
                    end

                    default: state <= RESET;
                endcase
            end
        end
    end

    // Retime the divider reset onto the falling edge
    always_ff @(negedge clock or posedge reset) begin
        if (reset) begin
            div_rst <= 1'b1;
        end else begin
            div_rst <= stop_divider;
        end
    end

endmodule
