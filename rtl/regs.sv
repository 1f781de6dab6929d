// Control and status registers

module regs (
    input  logic        clock,
    input  logic        reset,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Read-write fields
    output logic        standby,
    output logic        recalibrate,
    input  logic        recalibrate_taken,
    output logic [15:0] alpha,
    output logic [15:0] beta,
    output logic [7:0]  default_kp,
    output logic [7:0]  default_ki,
    output logic [7:0]  lock_count,
    output logic [7:0]  norm_samples,
    output logic [7:0]  wake4_length,
    output logic [7:0]  wake2_length,
    output logic [15:0] kick,
    output logic        track_enable,
    output logic        track_measure,
    output logic [1:0]  track_dither,
    output logic [1:0]  track_rate,
    output logic [4:0]  track_shift,
    output logic [6:0]  track_min,
    output logic [6:0]  track_max,
    output logic [15:0] timeout,
    output logic        config_written,

    // Read-only fields
    input  logic        locked,
    input  logic        cal_error,
    input  logic        cal_done,
    input  logic [2:0]  state,
    input  logic        in_standby,
    input  logic        timed_out,
    input  logic [7:0]  timeouts,
    input  logic [2:0]  timeout_state,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [6:0]  weight_now,
    input  logic [5:0]  band,
    input  logic [9:0]  fine,
    input  logic [15:0] integrator,
    input  logic [15:0] slope_sum,
    input  logic [8:0]  slope_pairs,
    input  logic [6:0]  track_weight
);

    localparam logic [4:0] CTRL         = 5'd0;
    localparam logic [4:0] STATUS       = 5'd1;
    localparam logic [4:0] ALPHA        = 5'd2;
    localparam logic [4:0] BETA         = 5'd3;
    localparam logic [4:0] GAINS        = 5'd4;
    localparam logic [4:0] GAINS_NOW    = 5'd5;
    localparam logic [4:0] LOCK         = 5'd6;
    localparam logic [4:0] WAKE         = 5'd7;
    localparam logic [4:0] KICK         = 5'd8;
    localparam logic [4:0] BAND         = 5'd9;
    localparam logic [4:0] FINE         = 5'd10;
    localparam logic [4:0] INTEGRATOR   = 5'd11;
    localparam logic [4:0] SLOPE_SUM    = 5'd12;
    localparam logic [4:0] SLOPE_PAIRS  = 5'd13;
    localparam logic [4:0] WEIGHT_NOW   = 5'd14;
    localparam logic [4:0] TRACK        = 5'd15;
    localparam logic [4:0] TRACK_RANGE  = 5'd16;
    localparam logic [4:0] TRACK_WEIGHT = 5'd17;
    localparam logic [4:0] TIMEOUT      = 5'd18;
    localparam logic [4:0] TIMEOUTS     = 5'd19;

    // Write on the rising edge; the sequencer clears recalibrate when it acts on it
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            standby        <= 1'b0;
            recalibrate    <= 1'b0;
            alpha          <= 16'd3703;
            beta           <= 16'd3347;
            // Keep the fastest corner's gains, because a failed fit locks on them, and leave
            // the slow corners' pull-in to the 4x gear of the cold acquisition.
            default_kp     <= 8'd27;
            default_ki     <= 8'd33;
            lock_count     <= 8'd64;
            norm_samples   <= 8'd64;
            wake4_length   <= 8'd128;
            wake2_length   <= 8'd96;
            kick           <= 16'd2048;
            track_enable   <= 1'b1;
            track_measure  <= 1'b1;
            track_dither   <= 2'd1;
            track_rate     <= 2'd3;
            track_shift    <= 5'd22;
            track_min      <= 7'd8;
            track_max      <= 7'd127;
            timeout        <= 16'd256;
            config_written <= 1'b0;
        end else begin
            config_written <= 1'b0;
            if (recalibrate_taken) begin
                recalibrate <= 1'b0;
            end
            if (we) begin
                case (addr)
                    CTRL: begin
                        standby     <= wdata[0];
                        recalibrate <= wdata[1];
                    end
                    ALPHA: alpha <= wdata;
                    BETA:  beta <= wdata;
                    GAINS: {default_ki, default_kp} <= wdata;
                    LOCK:  {norm_samples, lock_count} <= wdata;
                    WAKE:  {wake2_length, wake4_length} <= wdata;
                    KICK:  kick <= wdata;
                    TRACK: begin
                        track_enable  <= wdata[0];
                        track_measure <= wdata[1];
                        track_dither  <= wdata[5:4];
                        track_rate    <= wdata[7:6];
                        track_shift  <= wdata[12:8];
                    end
                    TRACK_RANGE: begin
                        track_min <= wdata[6:0];
                        track_max <= wdata[14:8];
                    end
                    TIMEOUT: timeout <= wdata;
                    default: ;
                endcase
                if (addr == ALPHA || addr == BETA || addr == GAINS || addr == LOCK || addr == WAKE
                        || addr == KICK || addr == TRACK || addr == TRACK_RANGE) begin
                    config_written <= 1'b1;
                end
            end
        end
    end

    // Read without a wait state
    always_comb begin
        case (addr)
            CTRL:         rdata = {14'd0, recalibrate, standby};
            STATUS:       rdata = {8'd0, in_standby, state, timed_out, cal_done, cal_error, locked};
            ALPHA:        rdata = alpha;
            BETA:         rdata = beta;
            GAINS:        rdata = {default_ki, default_kp};
            GAINS_NOW:    rdata = {ki, kp};
            LOCK:         rdata = {norm_samples, lock_count};
            WAKE:         rdata = {wake2_length, wake4_length};
            KICK:         rdata = kick;
            BAND:         rdata = {10'd0, band};
            FINE:         rdata = {6'd0, fine};
            INTEGRATOR:   rdata = integrator;
            SLOPE_SUM:    rdata = slope_sum;
            SLOPE_PAIRS:  rdata = {7'd0, slope_pairs};
            WEIGHT_NOW:   rdata = {9'd0, weight_now};
            TRACK:        rdata = {3'd0, track_shift, track_rate, track_dither, 2'd0, track_measure, track_enable};
            TRACK_RANGE:  rdata = {1'b0, track_max, 1'b0, track_min};
            TRACK_WEIGHT: rdata = {9'd0, track_weight};
            TIMEOUT:      rdata = timeout;
            TIMEOUTS:     rdata = {5'd0, timeout_state, timeouts};
            default:      rdata = 16'd0;
        endcase
    end

endmodule
