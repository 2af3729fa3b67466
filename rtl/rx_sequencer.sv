// ==========================================================================
// rx_sequencer.sv  training sequencer with time-outs
// ==========================================================================

module rx_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        start,
    input  logic        hold,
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
    output logic [15:0] window_count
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

    localparam logic [3:0] CAUSE_NONE      = 4'd0;
    localparam logic [3:0] CAUSE_CLOCK     = 4'd1;
    localparam logic [3:0] CAUSE_CAL_TIME  = 4'd2;
    localparam logic [3:0] CAUSE_CAL_RANGE = 4'd3;
    localparam logic [3:0] CAUSE_BAND_TIME = 4'd4;
    localparam logic [3:0] CAUSE_DAC_TIME  = 4'd5;
    localparam logic [3:0] CAUSE_SYNC      = 4'd6;
    localparam logic [3:0] CAUSE_CHECK     = 4'd7;

    // ----------------------------------------------------------------------
    // Timing, in clk_ref cycles
    // ----------------------------------------------------------------------

    localparam logic [15:0] SETTLE       = 16'd32;
    localparam logic [15:0] WINDOW       = 16'd2048;
    localparam logic [15:0] TARGET       = 16'd2048;
    localparam logic [15:0] CLOCK_SEEN   = 16'd16;
    localparam logic [15:0] TRACK_DWELL  = 16'd256;
    localparam logic [7:0]  SEARCH_CODE  = 8'd32;
    localparam logic [7:0]  EDGE_LOW     = 8'd12;
    localparam logic [7:0]  EDGE_HIGH    = 8'd243;
    localparam logic [8:0]  HALF         = 9'd128;
    localparam logic [8:0]  STILL_OFF    = 9'd32;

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
    logic [7:0]  limit;
    logic [3:0]  timeout_cause;
    logic        timed_out;
    logic [15:0] measured;
    logic        slow;
    logic [1:0]  band_mask;
    logic [7:0]  code_mask;
    logic [1:0]  kept_band;
    logic [7:0]  kept_code;

    // calibration
    logic [7:0]  high_side;
    logic [7:0]  still_same;
    logic [7:0]  off_range;
    logic [7:0]  cal_failed;
    logic [39:0] magnitude;
    logic [4:0]  trial_bit;

    // ----------------------------------------------------------------------
    // Time-outs
    // ----------------------------------------------------------------------

    always_comb begin
        case (state)
            RESET:   begin limit = timeout_reset; timeout_cause = CAUSE_CLOCK;     end
            CAL:     begin limit = timeout_cal;   timeout_cause = CAUSE_CAL_TIME;  end
            BAND:    begin limit = timeout_band;  timeout_cause = CAUSE_BAND_TIME; end
            DAC:     begin limit = timeout_dac;   timeout_cause = CAUSE_DAC_TIME;  end
            TRACK:   begin limit = timeout_track; timeout_cause = CAUSE_SYNC;      end
            CHECK:   begin limit = timeout_check; timeout_cause = CAUSE_CHECK;     end
            default: begin limit = '1;            timeout_cause = CAUSE_NONE;      end
        endcase
    end

    assign timed_out = timeout_cause != CAUSE_NONE && timer >= {limit, 8'h00};

    // ----------------------------------------------------------------------
    // Measurements
    // ----------------------------------------------------------------------

    assign measured  = clock_count - snapshot;
    assign slow      = measured < TARGET;
    assign trial_bit = 5'b10000 >> (step - 3'd1);
    assign band_mask = 2'b10 >> step[0];
    assign code_mask = 8'h80 >> step;
    assign kept_band = slow ? band : band & ~band_mask;
    assign kept_code = slow ? code : code & ~code_mask;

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
        end else begin
            // the time-out pauses while hold is asserted
            if (!hold && timer != '1)
                timer <= timer + 16'd1;

            if (!start) begin
                state       <= IDLE;
                ring_rst    <= 1'b1;
                cal         <= 1'b0;
                cp_en       <= 1'b0;
                cal_request <= 1'b0;
                track       <= 1'b0;
                arm         <= 1'b0;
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
                        state      <= RESET;
                        cause      <= CAUSE_NONE;
                        phase      <= SET;
                        wait_count <= '0;
                        timer      <= '0;
                        ring_rst   <= 1'b1;
                        band       <= '0;
                        code       <= SEARCH_CODE;
                        trims      <= '0;
                        researched <= 1'b0;
                    end

                    // ring release, then wait for clk1g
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
                                wait_count <= wait_count + 16'd1;
                                if (wait_count == SETTLE) begin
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
                                    state      <= BAND;
                                    cal        <= 1'b0;
                                    code       <= SEARCH_CODE;
                                    band       <= '0;
                                    phase      <= SET;
                                    step       <= '0;
                                    timer      <= '0;
                                end
                            end
                        endcase
                    end

                    // band and DAC searches against the reference window
                    BAND, DAC: begin
                        case (phase)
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
                                if (wait_count == SETTLE) begin
                                    snapshot   <= clock_count;
                                    wait_count <= '0;
                                    phase      <= MEASURE;
                                end
                            end
                            default: begin
                                wait_count <= wait_count + 16'd1;
                                if (wait_count == WINDOW - 16'd1) begin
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

                    // proportional path and counter closed, wait for PRBS sync
                    TRACK: begin
                        if (wait_count != TRACK_DWELL)
                            wait_count <= wait_count + 16'd1;
                        else if (track_ack && prbs_sync) begin
                            state <= CHECK;
                            arm   <= 1'b1;
                            timer <= '0;
                        end
                    end

                    // 128 error-free words
                    CHECK: begin
                        if (arm_ack && prbs_pass)
                            state <= LOCKED;
                    end

                    default: ;
                endcase
            end
        end

endmodule
