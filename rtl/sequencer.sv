// Start-up, standby and wake sequencer

module sequencer (
    input  logic        clock,
    input  logic        reset,

    // Registers
    input  logic        standby_request,
    input  logic        recalibrate,
    input  logic        config_written,
    input  logic [124:0] settings,
    input  logic        settings_ready,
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
    output logic [124:0] command_config,

    // Codes loaded at the first fb edge of a run
    output logic [9:0]  preset_fine,
    output logic [21:0] preset_integrator,

    output logic        en,
    output logic        div_rst,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_error,
    output logic [2:0]  state,
    output logic        in_standby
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

    localparam logic [124:0] CONFIG_RESET = {1'b1, 2'd1, 5'd22, 7'd8, 7'd127, 8'd27, 8'd33, 7'd64,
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

    // A command is done two cycles after its acknowledge, so every fb status level
    // that changed with the acknowledge has passed its own synchroniser by then.
    assign pending    = command_toggle != command_ack;
    assign ready      = !pending && settle == 2'd2 && !issue;
    assign in_standby = state == STANDBY;
    assign cold       = !cal_done;

    // Decide the next command
    // Wait for the weight of the default kp, which follows a write to GAINS or KICK
    // by a few cycles, so a command never carries a stale one.
    always_comb begin
        issue          = 1'b0;
        issue_mode     = command_mode;
        issue_defaults = 1'b0;
        if (settle == 2'd2 && !pending && settings_ready) begin
            case (state)
                SEARCH: if (step == 3'd1 && search_done) begin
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
        end else begin
            search_start      <= 1'b0;
            recalibrate_taken <= 1'b0;

            // Show lock only once a change of mode has cleared the fb side's count
            locked <= fb_locked && !changing && (state == LOCK || state == WAKE);
            if (ready) begin
                changing <= 1'b0;
            end

            if (pending) begin
                settle <= 2'd0;
            end else if (settle != 2'd2) begin
                settle <= settle + 2'd1;
            end

            if (config_written) begin
                config_pending <= 1'b1;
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
                // Release the divider on a falling edge, then enable at the next rising edge
                RESET: begin
                    if (step == 3'd0) begin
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
                        state <= ACQUIRE;
                        step  <= 3'd0;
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
                        3'd0: if (ready) begin
                            step  <= 3'd1;
                            delay <= 2'd0;
                        end
                        3'd1: if (captured) begin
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

    // Retime the divider reset onto the falling edge
    always_ff @(negedge clock or posedge reset) begin
        if (reset) begin
            div_rst <= 1'b1;
        end else begin
            div_rst <= stop_divider;
        end
    end

endmodule
