// ==========================================================================
// rx_gray_cross.sv  count crossing in Gray code
// ==========================================================================

// The source value must move by at most one per source clock, so that a
// sample taken mid-change is either the old or the new count.

module rx_gray_cross #(
    parameter int WIDTH = 16
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_value,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_value
);

    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n)
            gray <= '0;
        else
            gray <= src_value ^ (src_value >> 1);

    // The binary value is registered, so that its XOR chain does not lead
    // every path that uses it
    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            dst_value <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            dst_value <= gray_to_binary(gray_sync);
        end

endmodule
