// ==========================================================================
// rx_sequencer.sv  training sequencer with time-outs
// ==========================================================================

module rx_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        start,
    input  logic        hold,
    input  logic        refless,
    input  logic        relock,
    input  logic [1:0]  hint_band,
    input  logic [7:0]  hint_code,
    input  logic [15:0] sweep_dwell,
    input  logic [15:0] reset_time,
    input  logic [7:0]  timeout_reset,
    input  logic [7:0]  timeout_cal,
    input  logic [7:0]  timeout_band,
    input  logic [7:0]  timeout_dac,
    input  logic [7:0]  timeout_track,
    input  logic [7:0]  timeout_check,

    // from clk1g, synchronised
    input  logic [15:0] clock_count,
    input  logic        cal_done,
    input  logic [71:0] cal_counts,
    input  logic        track_ack,
    input  logic        arm_ack,
    input  logic        prbs_sync,
    input  logic        prbs_pass,
    input  logic        in_lock,
    input  logic        lost,

    // lane
    output logic        ring_rst,
    output logic        cal,
    output logic        cp_en,
    output logic [1:0]  band,
    output logic [7:0]  code,
    output logic [47:0] trims,

    // to clk1g
    output logic        cal_request,
    output logic        track,
    output logic        arm,

    // status
    output logic [3:0]  state,
    output logic [3:0]  cause,
    output logic        researched,
    output logic [15:0] window_count,
    output logic        loss_of_lock,
    output logic [5:0]  start_index,
    output logic [4:0]  false_locks
);

    // ----------------------------------------------------------------------
    // States and causes
    // ----------------------------------------------------------------------

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] RESET  = 4'd1;
    localparam logic [3:0] CAL    = 4'd2;
    localparam logic [3:0] BAND   = 4'd3;
    localparam logic [3:0] DAC    = 4'd4;
    localparam logic [3:0] TRACK  = 4'd5;
    localparam logic [3:0] CHECK  = 4'd6;
    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] FAIL   = 4'd8;
    localparam logic [3:0] SWEEP  = 4'd9;

    localparam logic [3:0] CAUSE_NONE      = 4'd0;
    localparam logic [3:0] CAUSE_CLOCK     = 4'd1;
    localparam logic [3:0] CAUSE_CAL_TIME  = 4'd2;
    localparam logic [3:0] CAUSE_CAL_RANGE = 4'd3;
    localparam logic [3:0] CAUSE_BAND_TIME = 4'd4;
    localparam logic [3:0] CAUSE_DAC_TIME  = 4'd5;
    localparam logic [3:0] CAUSE_SYNC      = 4'd6;
    localparam logic [3:0] CAUSE_CHECK     = 4'd7;
    localparam logic [3:0] CAUSE_NO_LOCK   = 4'd8;
    localparam logic [3:0] CAUSE_LOST      = 4'd9;

    // ----------------------------------------------------------------------
    // Timing, in ticks: clk_ref cycles, or clk1g words without a reference
    // ----------------------------------------------------------------------

    localparam logic [15:0] SETTLE       = 16'd32;
    localparam logic [15:0] WINDOW       = 16'd2048;
    localparam logic [15:0] TARGET       = 16'd2048;
    localparam logic [15:0] CLOCK_SEEN   = 16'd16;
    localparam logic [15:0] TRACK_DWELL  = 16'd256;
    localparam logic [15:0] CHECK_WORDS  = 16'd1024;
    localparam logic [7:0]  SEARCH_CODE  = 8'd32;
    localparam logic [7:0]  EDGE_LOW     = 8'd12;
    localparam logic [7:0]  EDGE_HIGH    = 8'd243;
    localparam logic [8:0]  HALF         = 9'd128;
    localparam logic [8:0]  STILL_OFF    = 9'd32;

    // ----------------------------------------------------------------------
    // Start grid of the reference-less sweep, after the hint
    // ----------------------------------------------------------------------

    // Starts 9000 ppm apart in the ring frequency of the model's tt table,
    // from 3.24 to 4.78 GHz, visited from the one nearest 4 GHz outwards,
    // below and above in turn. The pull-in at the lowest Kp takes the loop
    // from half that spacing within one dwell.
    localparam logic [5:0] LAST_START = 6'd44;

    function automatic logic [9:0] grid_point(input logic [5:0] index);
        case (index)
            6'd1:     grid_point = {2'd1, 8'd182};
            6'd2:     grid_point = {2'd1, 8'd202};
            6'd3:     grid_point = {2'd1, 8'd163};
            6'd4:     grid_point = {2'd1, 8'd223};
            6'd5:     grid_point = {2'd1, 8'd143};
            6'd6:     grid_point = {2'd2, 8'd42};
            6'd7:     grid_point = {2'd1, 8'd124};
            6'd8:     grid_point = {2'd2, 8'd63};
            6'd9:     grid_point = {2'd1, 8'd105};
            6'd10:    grid_point = {2'd2, 8'd85};
            6'd11:    grid_point = {2'd1, 8'd87};
            6'd12:    grid_point = {2'd2, 8'd107};
            6'd13:    grid_point = {2'd1, 8'd69};
            6'd14:    grid_point = {2'd2, 8'd129};
            6'd15:    grid_point = {2'd1, 8'd51};
            6'd16:    grid_point = {2'd2, 8'd151};
            6'd17:    grid_point = {2'd1, 8'd33};
            6'd18:    grid_point = {2'd2, 8'd174};
            6'd19:    grid_point = {2'd0, 8'd219};
            6'd20:    grid_point = {2'd2, 8'd198};
            6'd21:    grid_point = {2'd0, 8'd202};
            6'd22:    grid_point = {2'd2, 8'd222};
            6'd23:    grid_point = {2'd0, 8'd185};
            6'd24:    grid_point = {2'd3, 8'd44};
            6'd25:    grid_point = {2'd0, 8'd169};
            6'd26:    grid_point = {2'd3, 8'd69};
            6'd27:    grid_point = {2'd0, 8'd153};
            6'd28:    grid_point = {2'd3, 8'd94};
            6'd29:    grid_point = {2'd0, 8'd137};
            6'd30:    grid_point = {2'd3, 8'd120};
            6'd31:    grid_point = {2'd0, 8'd121};
            6'd32:    grid_point = {2'd3, 8'd146};
            6'd33:    grid_point = {2'd0, 8'd106};
            6'd34:    grid_point = {2'd3, 8'd172};
            6'd35:    grid_point = {2'd0, 8'd91};
            6'd36:    grid_point = {2'd3, 8'd199};
            6'd37:    grid_point = {2'd0, 8'd76};
            6'd38:    grid_point = {2'd3, 8'd226};
            6'd39:    grid_point = {2'd0, 8'd61};
            6'd40:    grid_point = {2'd3, 8'd254};
            6'd41:    grid_point = {2'd0, 8'd47};
            6'd42:    grid_point = {2'd0, 8'd32};
            6'd43:    grid_point = {2'd0, 8'd18};
            default:  grid_point = {2'd0, 8'd5};
        endcase
    endfunction

    // step phases
    localparam logic [1:0] SET      = 2'd0;
    localparam logic [1:0] SETTLING = 2'd1;
    localparam logic [1:0] MEASURE  = 2'd2;
    localparam logic [1:0] RELEASE  = 2'd3;

    logic [1:0]  phase;
    logic [2:0]  step;
    logic [15:0] wait_count;
    logic [15:0] timer;
    logic [15:0] snapshot;
    logic [15:0] count_seen;
    logic [15:0] words_passed;
    logic [15:0] tick;
    logic [16:0] timer_next;
    logic [15:0] wait_next;
    logic [7:0]  limit;
    logic [3:0]  timeout_cause;
    logic        timed_out;
    logic [15:0] measured;
    logic        slow;
    logic [1:0]  band_mask;
    logic [7:0]  code_mask;
    logic [1:0]  kept_band;
    logic [7:0]  kept_code;
    logic        sweeping;
    logic [9:0]  next_point;
    logic [5:0]  next_index;
    logic        skip_hint;
    logic        check_failed;
    logic [3:0]  check_cause;

    // calibration
    logic [7:0]  high_side;
    logic [7:0]  still_same;
    logic [7:0]  off_range;
    logic [7:0]  cal_failed;
    logic [39:0] magnitude;
    logic [4:0]  trial_bit;

    // ----------------------------------------------------------------------
    // Ticks and time-outs
    // ----------------------------------------------------------------------

    // Without a reference every duration after the ring's release is
    // counted in clk1g words, whose rate the cover bounds, so that clk_ref
    // may run at any rate from 100 MHz to 1 GHz.
    assign tick       = sweeping ? words_passed : 16'd1;
    assign timer_next = 17'(timer) + 17'(tick);
    assign wait_next  = wait_count + tick;

    always_comb begin
        case (state)
            RESET:   begin limit = timeout_reset; timeout_cause = CAUSE_CLOCK;     end
            CAL:     begin limit = timeout_cal;   timeout_cause = CAUSE_CAL_TIME;  end
            BAND:    begin limit = timeout_band;  timeout_cause = CAUSE_BAND_TIME; end
            DAC:     begin limit = timeout_dac;   timeout_cause = CAUSE_DAC_TIME;  end
            TRACK:   begin limit = timeout_track; timeout_cause = CAUSE_SYNC;      end
            CHECK:   begin limit = timeout_check; timeout_cause = sweeping ? CAUSE_NONE : CAUSE_CHECK; end
            default: begin limit = '1;            timeout_cause = CAUSE_NONE;      end
        endcase
    end

    assign timed_out = timeout_cause != CAUSE_NONE && timer >= {limit, 8'h00};

    // ----------------------------------------------------------------------
    // Measurements
    // ----------------------------------------------------------------------

    assign measured   = clock_count - snapshot;
    assign slow       = measured < TARGET;
    assign trial_bit  = 5'b10000 >> (step - 3'd1);
    assign band_mask  = 2'b10 >> step[0];
    assign code_mask  = 8'h80 >> step;
    assign kept_band  = slow ? band : band & ~band_mask;
    assign kept_code  = slow ? code : code & ~code_mask;
    // a grid point equal to the hint is passed over
    assign skip_hint  = grid_point(start_index + 6'd1) == {hint_band, hint_code};
    assign next_index = start_index + (skip_hint ? 6'd2 : 6'd1);
    assign next_point = grid_point(next_index);

    always_comb
        for (int k = 0; k < 8; k++) begin
            still_same[k] = (cal_counts[9*k +: 9] > HALF) == high_side[k];
            off_range[k]  = (magnitude[5*k +: 5] | trial_bit) == 5'd31 && still_same[k] &&
                            (high_side[k] ? cal_counts[9*k +: 9] > HALF + STILL_OFF
                                          : cal_counts[9*k +: 9] < HALF - STILL_OFF);
        end

    // ----------------------------------------------------------------------
    // State machine
    // ----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            cause        <= CAUSE_NONE;
            phase        <= SET;
            step         <= '0;
            wait_count   <= '0;
            timer        <= '0;
            snapshot     <= '0;
            count_seen   <= '0;
            words_passed <= '0;
            ring_rst     <= 1'b1;
            cal          <= 1'b0;
            cp_en        <= 1'b0;
            band         <= '0;
            code         <= SEARCH_CODE;
            trims        <= '0;
            cal_request  <= 1'b0;
            track        <= 1'b0;
            arm          <= 1'b0;
            researched   <= 1'b0;
            window_count <= '0;
            high_side    <= '0;
            magnitude    <= '0;
            cal_failed   <= '0;
            sweeping     <= 1'b0;
            loss_of_lock <= 1'b0;
            start_index  <= '0;
            false_locks  <= '0;
            check_failed <= 1'b0;
            check_cause  <= CAUSE_NONE;
        end else begin
            count_seen   <= clock_count;
            words_passed <= clock_count - count_seen;

            // the time-out pauses while hold is asserted
            if (!hold)
                timer <= timer_next[16] ? '1 : timer_next[15:0];

            if (!start) begin
                state        <= IDLE;
                band         <= '0;
                code         <= SEARCH_CODE;
                ring_rst     <= 1'b1;
                cal          <= 1'b0;
                cp_en        <= 1'b0;
                cal_request  <= 1'b0;
                track        <= 1'b0;
                arm          <= 1'b0;
                loss_of_lock <= 1'b0;
            end else if (timed_out) begin
                state       <= FAIL;
                cause       <= timeout_cause;
                cal         <= 1'b0;
                cp_en       <= 1'b0;
                cal_request <= 1'b0;
                track       <= 1'b0;
                arm         <= 1'b0;
            end else begin
                case (state)

                    // ring held at the lowest frequency
                    IDLE: begin
                        state        <= RESET;
                        cause        <= CAUSE_NONE;
                        phase        <= SET;
                        wait_count   <= '0;
                        timer        <= '0;
                        ring_rst     <= 1'b1;
                        band         <= '0;
                        code         <= SEARCH_CODE;
                        trims        <= '0;
                        researched   <= 1'b0;
                        sweeping     <= 1'b0;
                        start_index  <= '0;
                        false_locks  <= '0;
                        check_failed <= 1'b0;
                        check_cause  <= CAUSE_NONE;
                    end

                    // ring release, then wait for clk1g; the hold is in
                    // clk_ref cycles in both modes, since clk1g stands still
                    RESET: begin
                        if (phase == SET) begin
                            if (wait_count >= reset_time) begin
                                ring_rst <= 1'b0;
                                snapshot <= clock_count;
                                phase    <= MEASURE;
                            end else begin
                                wait_count <= wait_count + 16'd1;
                            end
                        end else if (measured >= CLOCK_SEEN) begin
                            state      <= CAL;
                            cal        <= 1'b1;
                            phase      <= SET;
                            step       <= '0;
                            wait_count <= '0;
                            timer      <= '0;
                            magnitude  <= '0;
                            sweeping   <= refless;
                        end
                    end

                    // offset trims: sign first, then five magnitude bits
                    // A sampler's trim bit 5 high raises its count of ones,
                    // so a sampler found high gets bit 5 low.
                    CAL: begin
                        case (phase)
                            SET: if (!hold) begin
                                for (int k = 0; k < 8; k++)
                                    trims[6*k +: 6] <= step == 3'd0 ? 6'd0
                                        : {~high_side[k], magnitude[5*k +: 5] | trial_bit};
                                wait_count <= '0;
                                phase      <= SETTLING;
                            end
                            SETTLING: begin
                                wait_count <= wait_next;
                                if (wait_next >= SETTLE) begin
                                    cal_request <= 1'b1;
                                    phase       <= MEASURE;
                                end
                            end
                            MEASURE: if (cal_done) begin
                                for (int k = 0; k < 8; k++)
                                    if (step == 3'd0)
                                        high_side[k] <= cal_counts[9*k +: 9] > HALF;
                                    else if (still_same[k])
                                        magnitude[5*k +: 5] <= magnitude[5*k +: 5] | trial_bit;
                                cal_failed  <= off_range;
                                cal_request <= 1'b0;
                                phase       <= RELEASE;
                            end
                            RELEASE: if (!cal_done) begin
                                if (step != 3'd5) begin
                                    step  <= step + 3'd1;
                                    phase <= SET;
                                end else if (cal_failed != '0) begin
                                    state <= FAIL;
                                    cause <= CAUSE_CAL_RANGE;
                                    cal   <= 1'b0;
                                end else begin
                                    for (int k = 0; k < 8; k++)
                                        trims[6*k +: 6] <= {~high_side[k], magnitude[5*k +: 5]};
                                    state      <= sweeping ? SWEEP : BAND;
                                    cal        <= 1'b0;
                                    code       <= sweeping ? hint_code : SEARCH_CODE;
                                    band       <= sweeping ? hint_band : 2'd0;
                                    phase      <= SET;
                                    step       <= '0;
                                    timer      <= '0;
                                    cp_en      <= sweeping;
                                end
                            end
                        endcase
                    end

                    // Band and DAC searches against the reference window. Hold
                    // restarts the step in progress, so that no code moves.
                    BAND, DAC: begin
                        if (hold && phase != SET) begin
                            wait_count <= '0;
                            phase      <= SETTLING;
                        end else case (phase)
                            SET: if (!hold) begin
                                if (state == BAND)
                                    band <= band | band_mask;
                                else
                                    code <= code | code_mask;
                                wait_count <= '0;
                                phase      <= SETTLING;
                            end
                            SETTLING: begin
                                wait_count <= wait_count + 16'd1;
                                if (wait_count >= SETTLE) begin
                                    snapshot   <= clock_count;
                                    wait_count <= '0;
                                    phase      <= MEASURE;
                                end
                            end
                            default: begin
                                wait_count <= wait_count + 16'd1;
                                if (wait_count >= WINDOW - 16'd1) begin
                                    window_count <= measured;
                                    band         <= state == BAND ? kept_band : band;
                                    code         <= state == DAC ? kept_code : code;
                                    phase        <= SET;
                                    step         <= step + 3'd1;

                                    if (state == BAND && step == 3'd1) begin
                                        state <= DAC;
                                        code  <= '0;
                                        step  <= '0;
                                        timer <= '0;
                                    end else if (state == DAC && step == 3'd7) begin
                                        step  <= '0;
                                        timer <= '0;
                                        if (!researched && kept_code >= EDGE_HIGH && band != 2'd3) begin
                                            band       <= band + 2'd1;
                                            code       <= '0;
                                            researched <= 1'b1;
                                        end else if (!researched && kept_code <= EDGE_LOW && band != 2'd0) begin
                                            band       <= band - 2'd1;
                                            code       <= '0;
                                            researched <= 1'b1;
                                        end else begin
                                            state      <= TRACK;
                                            cp_en      <= 1'b1;
                                            track      <= 1'b1;
                                            wait_count <= '0;
                                        end
                                    end
                                end
                            end
                        endcase
                    end

                    // Reference-less: track from each start in turn until
                    // the lock detector finds lock. The counter reloads
                    // only once its acknowledge has dropped, which also
                    // clears the detector.
                    SWEEP: begin
                        case (phase)
                            SET: if (!track_ack && !hold) begin
                                track <= 1'b1;
                                phase <= SETTLING;
                            end
                            SETTLING: if (track_ack) begin
                                wait_count <= '0;
                                phase      <= MEASURE;
                            end
                            default: begin
                                if (!hold)
                                    wait_count <= wait_next;
                                if (in_lock) begin
                                    state      <= CHECK;
                                    arm        <= 1'b1;
                                    wait_count <= '0;
                                    timer      <= '0;
                                end else if (wait_count >= sweep_dwell) begin
                                    track <= 1'b0;
                                    if (next_index > LAST_START) begin
                                        state <= FAIL;
                                        cause <= check_failed ? check_cause : CAUSE_NO_LOCK;
                                        cp_en <= 1'b0;
                                    end else begin
                                        start_index <= next_index;
                                        {band, code} <= next_point;
                                        phase        <= SET;
                                    end
                                end
                            end
                        endcase
                    end

                    // proportional path and counter closed, wait for the
                    // lock detector and PRBS sync
                    TRACK: begin
                        if (wait_count < TRACK_DWELL)
                            wait_count <= wait_count + 16'd1;
                        else if (track_ack && in_lock && prbs_sync) begin
                            state <= CHECK;
                            arm   <= 1'b1;
                            timer <= '0;
                        end
                    end

                    // 128 error-free words; without a reference a start
                    // that locks but fails the check is a false lock, and
                    // the sweep goes on
                    CHECK: begin
                        if (!hold)
                            wait_count <= wait_next;
                        if (arm_ack && prbs_pass) begin
                            state <= LOCKED;
                        end else if (sweeping && (wait_count >= CHECK_WORDS || !in_lock)) begin
                            arm          <= 1'b0;
                            track        <= 1'b0;
                            check_failed <= 1'b1;
                            check_cause  <= prbs_sync ? CAUSE_CHECK : CAUSE_SYNC;
                            false_locks  <= false_locks + (false_locks != '1 ? 5'd1 : 5'd0);
                            if (next_index > LAST_START) begin
                                state <= FAIL;
                                cause <= prbs_sync ? CAUSE_CHECK : CAUSE_SYNC;
                                cp_en <= 1'b0;
                            end else begin
                                state        <= SWEEP;
                                start_index  <= next_index;
                                {band, code} <= next_point;
                                phase        <= SET;
                            end
                        end
                    end

                    // Loss of lock, never while hold is set. With relock
                    // set, training starts again from RESET; without it
                    // the loops stay closed and the state is FAIL.
                    LOCKED: begin
                        if (lost && !hold) begin
                            loss_of_lock <= 1'b1;
                            if (relock) begin
                                state    <= IDLE;
                                ring_rst <= 1'b1;
                                cp_en    <= 1'b0;
                                track    <= 1'b0;
                                arm      <= 1'b0;
                            end else begin
                                state <= FAIL;
                                cause <= CAUSE_LOST;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end

endmodule
