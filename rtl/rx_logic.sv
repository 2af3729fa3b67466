// ==========================================================================
// rx_logic.sv  receiver lane logic, top level
// ==========================================================================

module rx_logic (
    input  logic        clk_ref,
    input  logic        rst_n,

    // register port
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // lane
    input  logic        clk2g,
    input  logic [7:0]  d2g,
    input  logic [7:0]  e2g,
    output logic        ring_rst,
    output logic        cal,
    output logic        cp_en,
    output logic [1:0]  band,
    output logic [7:0]  dac,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_d2,
    output logic [5:0]  trim_d3,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1,
    output logic [5:0]  trim_e2,
    output logic [5:0]  trim_e3,

    // status
    output logic        locked,
    output logic        failed
);

    // ----------------------------------------------------------------------
    // Resets and clocks
    // ----------------------------------------------------------------------

    logic rst_ref_n;
    logic rst2g_n;
    logic rst1g_n;
    logic clk1g;

    rx_reset_sync reset_ref (.clk(clk_ref), .rst_in_n(rst_n), .rst_n(rst_ref_n));
    rx_reset_sync reset_2g  (.clk(clk2g),   .rst_in_n(rst_n), .rst_n(rst2g_n));
    rx_reset_sync reset_1g  (.clk(clk1g),   .rst_in_n(rst_n), .rst_n(rst1g_n));

    // ----------------------------------------------------------------------
    // Capture and clk1g domain
    // ----------------------------------------------------------------------

    logic [15:0] data;
    logic [15:0] edges;
    logic [15:0] clock_count;
    logic        track_1g;
    logic        hold_1g;
    logic        cal_request_1g;
    logic        arm_1g;
    logic        vote_valid;
    logic        vote_up;
    logic        vote_down;
    logic [7:0]  counter_code;
    logic        tracking;
    logic [1:0]  tracking_seen;
    logic        in_lock;
    logic        lost;
    logic        at_min;
    logic        at_max;
    logic        cal_done;
    logic [71:0] cal_counts;
    logic        prbs_sync;
    logic        prbs_pass;
    logic [15:0] prbs_errors;

    logic        track;
    logic        arm;
    logic        cal_request;
    logic        hold;
    logic        track_ack;
    logic        arm_ack;
    logic        cal_done_ref;
    logic        prbs_sync_ref;
    logic        prbs_pass_ref;
    logic        in_lock_ref;
    logic        lost_ref;
    logic        at_min_ref;
    logic        at_max_ref;
    logic [15:0] clock_count_ref;
    logic [15:0] errors_ref;
    logic [15:0] errors_last;
    logic [15:0] errors_seen;
    logic [16:0] errors_sum;
    logic        arm_before;
    logic [7:0]  counter_code_ref;
    logic        start;
    logic        override;
    logic        relock;
    logic        refless;
    logic [15:0] lock_window;
    logic [7:0]  lock_limit;
    logic [15:0] idle_limit;
    logic [1:0]  hint_band;
    logic [7:0]  hint_code;
    logic [15:0] sweep_dwell;
    logic        loss_of_lock;
    logic [5:0]  start_index;
    logic [4:0]  false_locks;
    logic [7:0]  code_read;
    logic [1:0]  override_band;
    logic [7:0]  override_code;
    logic [47:0] override_trims;
    logic [15:0] reset_time;
    logic [7:0]  timeout_reset;
    logic [7:0]  timeout_cal;
    logic [7:0]  timeout_band;
    logic [7:0]  timeout_dac;
    logic [7:0]  timeout_track;
    logic [7:0]  timeout_check;
    logic [3:0]  state;
    logic [3:0]  cause;
    logic        researched;
    logic [15:0] window_count;
    logic [1:0]  search_band;
    logic [7:0]  search_code;
    logic [47:0] search_trims;
    logic [47:0] trims;

    rx_capture capture (
        .clk2g, .rst2g_n, .d2g, .e2g, .clk1g, .rst1g_n, .data, .edges
    );

    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n)
            clock_count <= '0;
        else
            clock_count <= clock_count + 16'd1;

    rx_vote vote (
        .clk(clk1g), .rst_n(rst1g_n), .enable(tracking && !hold_1g), .data, .edges,
        .vote_valid, .vote_up, .vote_down
    );

    rx_walk_counter counter (
        .clk(clk1g), .rst_n(rst1g_n), .track(track_1g), .hold(hold_1g), .start_code(search_code),
        .vote_valid, .vote_up, .vote_down, .code(counter_code), .tracking, .at_min, .at_max
    );

    rx_cal_count cal_count (
        .clk(clk1g), .rst_n(rst1g_n), .request(cal_request_1g), .data, .edges,
        .done(cal_done), .counts(cal_counts)
    );

    rx_prbs_check prbs (
        .clk(clk1g), .rst_n(rst1g_n), .data, .arm(arm_1g), .sync(prbs_sync), .pass(prbs_pass), .errors(prbs_errors)
    );

    rx_lock_detect lock_detect (
        .clk(clk1g), .rst_n(rst1g_n), .enable(tracking), .freeze(hold_1g), .data, .edges,
        .window(lock_window), .limit(lock_limit), .idle_limit, .in_lock, .lost
    );

    // The track acknowledge is the counter's own tracking level, two words
    // late, so that the Gray copy of a freshly loaded code has settled
    // before the register side reads it.
    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n)
            tracking_seen <= '0;
        else
            tracking_seen <= {tracking_seen[0], tracking};

    // ----------------------------------------------------------------------
    // Crossings
    // ----------------------------------------------------------------------

    rx_sync #(.WIDTH(4)) to_1g (
        .clk(clk1g), .rst_n(rst1g_n), .in({track, hold, cal_request, arm}),
        .out({track_1g, hold_1g, cal_request_1g, arm_1g})
    );

    rx_sync #(.WIDTH(2)) acknowledge (
        .clk(clk_ref), .rst_n(rst_ref_n), .in({tracking_seen[1], arm_1g}), .out({track_ack, arm_ack})
    );

    rx_sync #(.WIDTH(7)) to_ref (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .in({cal_done, prbs_sync, prbs_pass, in_lock, lost, at_min, at_max}),
        .out({cal_done_ref, prbs_sync_ref, prbs_pass_ref, in_lock_ref, lost_ref, at_min_ref, at_max_ref})
    );

    rx_gray_cross #(.WIDTH(16)) clock_cross (
        .src_clk(clk1g), .src_rst_n(rst1g_n), .src_value(clock_count),
        .dst_clk(clk_ref), .dst_rst_n(rst_ref_n), .dst_value(clock_count_ref)
    );

    rx_gray_cross #(.WIDTH(16)) errors_cross (
        .src_clk(clk1g), .src_rst_n(rst1g_n), .src_value(prbs_errors),
        .dst_clk(clk_ref), .dst_rst_n(rst_ref_n), .dst_value(errors_ref)
    );

    rx_gray_cross #(.WIDTH(8)) code_cross (
        .src_clk(clk1g), .src_rst_n(rst1g_n), .src_value(counter_code),
        .dst_clk(clk_ref), .dst_rst_n(rst_ref_n), .dst_value(counter_code_ref)
    );

    // ----------------------------------------------------------------------
    // Sequencer and registers
    // ----------------------------------------------------------------------

    // Errored words since the check was armed, from the increments of the
    // wrapping clk1g count
    assign errors_sum = 17'(errors_seen) + 17'(errors_ref - errors_last);

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            errors_last <= '0;
            errors_seen <= '0;
            arm_before  <= 1'b0;
        end else begin
            errors_last <= errors_ref;
            arm_before  <= arm;
            if (arm && !arm_before)
                errors_seen <= '0;
            else if (arm)
                errors_seen <= errors_sum[16] ? '1 : errors_sum[15:0];
        end

    rx_sequencer sequencer (
        .clk(clk_ref), .rst_n(rst_ref_n), .start, .hold, .refless, .relock, .hint_band, .hint_code,
        .sweep_dwell, .reset_time,
        .timeout_reset, .timeout_cal, .timeout_band, .timeout_dac, .timeout_track, .timeout_check,
        .clock_count(clock_count_ref), .cal_done(cal_done_ref), .cal_counts, .track_ack, .arm_ack,
        .prbs_sync(prbs_sync_ref), .prbs_pass(prbs_pass_ref), .in_lock(in_lock_ref), .lost(lost_ref),
        .ring_rst, .cal, .cp_en, .band(search_band), .code(search_code), .trims(search_trims),
        .cal_request, .track, .arm, .state, .cause, .researched, .window_count,
        .loss_of_lock, .start_index, .false_locks
    );

    // CODES shows what the DAC pins carry: the override, else the counter
    // once its load is acknowledged, else the sequencer's code
    assign code_read = override ? override_code : track && track_ack ? counter_code_ref : search_code;

    rx_regs registers (
        .clk(clk_ref), .rst_n(rst_ref_n), .addr(reg_addr), .write(reg_write), .wdata(reg_wdata),
        .rdata(reg_rdata), .start, .hold, .override, .relock, .refless, .override_band, .override_code,
        .override_trims, .reset_time, .timeout_reset, .timeout_cal, .timeout_band, .timeout_dac,
        .timeout_track, .timeout_check, .lock_window, .lock_limit, .idle_limit, .hint_band, .hint_code,
        .sweep_dwell, .state, .cause, .locked, .prbs_sync(prbs_sync_ref),
        .at_min(at_min_ref), .at_max(at_max_ref), .researched, .errors(errors_seen),
        .band, .code(code_read), .trims, .window_count, .loss_of_lock, .in_lock(in_lock_ref),
        .start_index, .false_locks
    );

    // ----------------------------------------------------------------------
    // Lane pins
    // ----------------------------------------------------------------------

    // The counter drives the DAC from its own load onwards, so the pin never
    // shows a stale counter value while the hand-off crosses domains. With
    // track low the search code is on the pins, whatever clk1g last held,
    // because clk1g stops with the ring.
    assign band  = override ? override_band  : search_band;
    assign dac   = override ? override_code  : track && tracking ? counter_code : search_code;
    assign trims = override ? override_trims : search_trims;

    assign {trim_e3, trim_e2, trim_e1, trim_e0, trim_d3, trim_d2, trim_d1, trim_d0} = trims;

    assign locked = state == 4'd7;
    assign failed = state == 4'd8;

endmodule
