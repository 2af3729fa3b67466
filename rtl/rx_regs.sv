// ==========================================================================
// rx_regs.sv  control and status registers on clk_ref
// ==========================================================================

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic        write,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // control
    output logic        start,
    output logic        hold,
    output logic        override,
    output logic        relock,
    output logic        refless,
    output logic [1:0]  override_band,
    output logic [7:0]  override_code,
    output logic [47:0] override_trims,
    output logic [15:0] reset_time,
    output logic [7:0]  timeout_reset,
    output logic [7:0]  timeout_cal,
    output logic [7:0]  timeout_band,
    output logic [7:0]  timeout_dac,
    output logic [7:0]  timeout_track,
    output logic [7:0]  timeout_check,
    output logic [15:0] lock_window,
    output logic [7:0]  lock_limit,
    output logic [15:0] idle_limit,
    output logic [1:0]  hint_band,
    output logic [7:0]  hint_code,
    output logic [15:0] sweep_dwell,

    // status
    input  logic [3:0]  state,
    input  logic [3:0]  cause,
    input  logic        locked,
    input  logic        prbs_sync,
    input  logic        at_min,
    input  logic        at_max,
    input  logic        researched,
    input  logic [15:0] errors,
    input  logic [1:0]  band,
    input  logic [7:0]  code,
    input  logic [47:0] trims,
    input  logic [15:0] window_count,
    input  logic        loss_of_lock,
    input  logic        in_lock,
    input  logic [5:0]  start_index,
    input  logic [4:0]  false_locks
);

    // ----------------------------------------------------------------------
    // Map
    // ----------------------------------------------------------------------

    localparam logic [4:0] CONTROL     = 5'h00;
    localparam logic [4:0] STATUS      = 5'h01;
    localparam logic [4:0] ERRORS      = 5'h02;
    localparam logic [4:0] CODES       = 5'h03;
    localparam logic [4:0] TRIM_D      = 5'h04;
    localparam logic [4:0] TRIM_E      = 5'h06;
    localparam logic [4:0] WINDOW      = 5'h08;
    localparam logic [4:0] OVR_CODES   = 5'h09;
    localparam logic [4:0] OVR_TRIM_D  = 5'h0A;
    localparam logic [4:0] OVR_TRIM_E  = 5'h0C;
    localparam logic [4:0] RESET_TIME  = 5'h0E;
    localparam logic [4:0] TIMEOUT_A   = 5'h0F;
    localparam logic [4:0] TIMEOUT_B   = 5'h10;
    localparam logic [4:0] TIMEOUT_C   = 5'h11;
    localparam logic [4:0] LOCK_WINDOW = 5'h12;
    localparam logic [4:0] LOCK_LIMIT  = 5'h13;
    localparam logic [4:0] IDLE_LIMIT  = 5'h14;
    localparam logic [4:0] SWEEP_HINT  = 5'h15;
    localparam logic [4:0] SWEEP_DWELL = 5'h16;
    localparam logic [4:0] SWEEP_STAT  = 5'h17;

    localparam logic [3:0] FAIL   = 4'd8;

    // ----------------------------------------------------------------------
    // Writes
    // ----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b1;
            hold           <= 1'b0;
            override       <= 1'b0;
            relock         <= 1'b0;
            refless        <= 1'b0;
            override_band  <= '0;
            override_code  <= 8'd32;
            override_trims <= '0;
            reset_time     <= 16'd1000;
            timeout_reset  <= 8'd16;
            timeout_cal    <= 8'd16;
            timeout_band   <= 8'd24;
            timeout_dac    <= 8'd80;
            timeout_track  <= 8'd40;
            timeout_check  <= 8'd40;
            lock_window    <= 16'd256;
            lock_limit     <= 8'd8;
            idle_limit     <= 16'd1024;
            hint_band      <= 2'd1;
            hint_code      <= 8'd182;
            sweep_dwell    <= 16'd4096;
        end else if (write) begin
            case (addr)
                // a write that clears start clears hold too, so that a
                // restart never leaves the new training frozen
                CONTROL:          {refless, relock, override, hold, start} <=
                                      {wdata[4:2], wdata[1] & wdata[0], wdata[0]};
                OVR_CODES:        {override_band, override_code} <= wdata[9:0];
                OVR_TRIM_D:       override_trims[11:0]  <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_D + 5'd1: override_trims[23:12] <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_E:       override_trims[35:24] <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_E + 5'd1: override_trims[47:36] <= {wdata[13:8], wdata[5:0]};
                RESET_TIME:       reset_time <= wdata;
                TIMEOUT_A:        {timeout_cal, timeout_reset} <= wdata;
                TIMEOUT_B:        {timeout_dac, timeout_band} <= wdata;
                TIMEOUT_C:        {timeout_check, timeout_track} <= wdata;
                LOCK_WINDOW:      lock_window <= wdata;
                LOCK_LIMIT:       lock_limit <= wdata[7:0];
                IDLE_LIMIT:       idle_limit <= wdata;
                SWEEP_HINT:       {hint_band, hint_code} <= wdata[9:0];
                SWEEP_DWELL:      sweep_dwell <= wdata;
                default: ;
            endcase
        end

    // ----------------------------------------------------------------------
    // Reads, one cycle after the address
    // ----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                CONTROL:           rdata <= {11'd0, refless, relock, override, hold, start};
                STATUS:            rdata <= {in_lock, loss_of_lock, researched, at_max, at_min, prbs_sync,
                                             state == FAIL, locked, cause, state};
                ERRORS:            rdata <= errors;
                CODES:             rdata <= {6'd0, band, code};
                TRIM_D:            rdata <= {2'd0, trims[11:6], 2'd0, trims[5:0]};
                TRIM_D + 5'd1:     rdata <= {2'd0, trims[23:18], 2'd0, trims[17:12]};
                TRIM_E:            rdata <= {2'd0, trims[35:30], 2'd0, trims[29:24]};
                TRIM_E + 5'd1:     rdata <= {2'd0, trims[47:42], 2'd0, trims[41:36]};
                WINDOW:            rdata <= window_count;
                OVR_CODES:         rdata <= {6'd0, override_band, override_code};
                OVR_TRIM_D:        rdata <= {2'd0, override_trims[11:6], 2'd0, override_trims[5:0]};
                OVR_TRIM_D + 5'd1: rdata <= {2'd0, override_trims[23:18], 2'd0, override_trims[17:12]};
                OVR_TRIM_E:        rdata <= {2'd0, override_trims[35:30], 2'd0, override_trims[29:24]};
                OVR_TRIM_E + 5'd1: rdata <= {2'd0, override_trims[47:42], 2'd0, override_trims[41:36]};
                RESET_TIME:        rdata <= reset_time;
                TIMEOUT_A:         rdata <= {timeout_cal, timeout_reset};
                TIMEOUT_B:         rdata <= {timeout_dac, timeout_band};
                TIMEOUT_C:         rdata <= {timeout_check, timeout_track};
                LOCK_WINDOW:       rdata <= lock_window;
                LOCK_LIMIT:        rdata <= {8'd0, lock_limit};
                IDLE_LIMIT:        rdata <= idle_limit;
                SWEEP_HINT:        rdata <= {6'd0, hint_band, hint_code};
                SWEEP_DWELL:       rdata <= sweep_dwell;
                SWEEP_STAT:        rdata <= {3'd0, false_locks, 2'd0, start_index};
                default:           rdata <= '0;
            endcase

endmodule
