// ==========================================================================
// rx_capture.sv  demux capture, clock division, words in time order
// ==========================================================================

module rx_capture (
    input  logic        clk2g,
    input  logic        rst2g_n,
    input  logic [7:0]  d2g,
    input  logic [7:0]  e2g,
    output logic        clk1g,
    input  logic        rst1g_n,
    output logic [15:0] data,
    output logic [15:0] edges
);

    logic [7:0] data_order;
    logic [7:0] edge_order;
    logic [7:0] data_new;
    logic [7:0] data_old;
    logic [7:0] edge_new;
    logic [7:0] edge_old;

    // Time order, oldest in bit 0. The retimer holds slice 3 and the edge of
    // slice 2 one cycle, so d3 leads each half-word and e2 leads its edges.
    assign data_order = {d2g[6], d2g[5], d2g[4], d2g[7], d2g[2], d2g[1], d2g[0], d2g[3]};
    assign edge_order = {e2g[5], e2g[4], e2g[7], e2g[6], e2g[1], e2g[0], e2g[3], e2g[2]};

    // Capture on the falling edge, half a cycle after the demux launch
    always_ff @(negedge clk2g or negedge rst2g_n)
        if (!rst2g_n) begin
            data_new <= '0;
            data_old <= '0;
            edge_new <= '0;
            edge_old <= '0;
        end else begin
            data_new <= data_order;
            data_old <= data_new;
            edge_new <= edge_order;
            edge_old <= edge_new;
        end

    // Divide by two
    always_ff @(posedge clk2g or negedge rst2g_n)
        if (!rst2g_n)
            clk1g <= 1'b0;
        else
            clk1g <= ~clk1g;

    // 16-bit words, older capture first
    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n) begin
            data  <= '0;
            edges <= '0;
        end else begin
            data  <= {data_new, data_old};
            edges <= {edge_new, edge_old};
        end

endmodule
