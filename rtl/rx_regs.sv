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

    // status
    input  logic [3:0]  state,
    input  logic [3:0]  cause,
    input  logic        prbs_sync,
    input  logic        at_min,
    input  logic        at_max,
    input  logic        researched,
    input  logic [15:0] errors,
    input  logic [1:0]  band,
    input  logic [7:0]  code,
    input  logic [47:0] trims,
    input  logic [15:0] window_count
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

    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] FAIL   = 4'd8;

    // ----------------------------------------------------------------------
    // Writes
    // ----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b1;
            hold           <= 1'b0;
            override       <= 1'b0;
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
        end else if (write) begin
            case (addr)
                CONTROL:          {override, hold, start} <= wdata[2:0];
                OVR_CODES:        {override_band, override_code} <= wdata[9:0];
                OVR_TRIM_D:       override_trims[11:0]  <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_D + 5'd1: override_trims[23:12] <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_E:       override_trims[35:24] <= {wdata[13:8], wdata[5:0]};
                OVR_TRIM_E + 5'd1: override_trims[47:36] <= {wdata[13:8], wdata[5:0]};
                RESET_TIME:       reset_time <= wdata;
                TIMEOUT_A:        {timeout_cal, timeout_reset} <= wdata;
                TIMEOUT_B:        {timeout_dac, timeout_band} <= wdata;
                TIMEOUT_C:        {timeout_check, timeout_track} <= wdata;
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
                CONTROL:           rdata <= {13'd0, override, hold, start};
                STATUS:            rdata <= {2'd0, researched, at_max, at_min, prbs_sync,
                                             state == FAIL, state == LOCKED, cause, state};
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
                default:           rdata <= '0;
            endcase

endmodule
