// ==========================================================================
// rx_reset_sync.sv  reset with asynchronous assertion, synchronous release
// ==========================================================================

module rx_reset_sync (
    input  logic clk,
    input  logic rst_in_n,
    output logic rst_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_in_n)
        if (!rst_in_n) begin
            meta  <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            meta  <= 1'b1;
            rst_n <= meta;
        end

endmodule
