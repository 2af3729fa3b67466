// ==========================================================================
// logic_tb.sv  testbench shell: clocks and lane words for rx_logic
// ==========================================================================

`timescale 1ps/1fs

module logic_tb;

    // ----------------------------------------------------------------------
    // Reference and register port
    // ----------------------------------------------------------------------

    logic        clk_ref   = 1'b0;
    logic        rst_n     = 1'b0;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;

    // half period set by the harness, 500 ps for 1 GHz
    real         ref_half  = 500.0;

    always #(ref_half) clk_ref = ~clk_ref;

    // ----------------------------------------------------------------------
    // Lane words, written by the harness one recovered-clock word at a time
    // ----------------------------------------------------------------------

    logic        clk2g    = 1'b0;
    logic [7:0]  d2g      = '0;
    logic [7:0]  e2g      = '0;
    logic        word_req = 1'b0;
    logic        word_ack = 1'b0;
    logic        running  = 1'b0;
    logic [7:0]  first_d  = '0;
    logic [7:0]  first_e  = '0;
    logic [7:0]  second_d = '0;
    logic [7:0]  second_e = '0;
    real         half_0   = 250.0;
    real         half_1   = 250.0;
    real         half_2   = 250.0;
    real         half_3   = 250.0;
    real         launch   = 30.0;

    // Two clk2g cycles a word, data launched after the rising edge as the
    // demux does. With the ring held the clock stays low for half_0.
    initial forever begin
        word_req = ~word_req;
        @(word_ack);
        if (running) begin
            clk2g = 1'b1;
            d2g <= #(launch) first_d;
            e2g <= #(launch) first_e;
            #(half_0) clk2g = 1'b0;
            #(half_1) clk2g = 1'b1;
            d2g <= #(launch) second_d;
            e2g <= #(launch) second_e;
            #(half_2) clk2g = 1'b0;
            #(half_3);
        end else begin
            #(half_0);
        end
    end

    // ----------------------------------------------------------------------
    // Logic
    // ----------------------------------------------------------------------

    logic       ring_rst;
    logic       cal;
    logic       cp_en;
    logic [1:0] band;
    logic [7:0] dac;
    logic [5:0] trim_d0, trim_d1, trim_d2, trim_d3;
    logic [5:0] trim_e0, trim_e1, trim_e2, trim_e3;
    logic       locked;
    logic       failed;

    rx_logic dut (
        .clk_ref, .rst_n, .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .clk2g, .d2g, .e2g, .ring_rst, .cal, .cp_en, .band, .dac,
        .trim_d0, .trim_d1, .trim_d2, .trim_d3, .trim_e0, .trim_e1, .trim_e2, .trim_e3,
        .locked, .failed
    );

    // every output of rx_logic, read at once by the harness
    wire [78:0] outputs = {reg_rdata, locked, failed, ring_rst, cal, cp_en, band, dac,
                           trim_e3, trim_e2, trim_e1, trim_e0, trim_d3, trim_d2, trim_d1, trim_d0};

endmodule
