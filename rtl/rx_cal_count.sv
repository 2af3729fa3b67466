// ==========================================================================
// rx_cal_count.sv  ones count of each sampler for offset calibration
// ==========================================================================

module rx_cal_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        request,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    output logic        done,
    output logic [71:0] counts
);

    localparam logic [6:0] WORDS = 7'd64;

    logic [6:0] words;

    // Data bit n comes from sampler d[(n + 3) % 4] and edge bit n from
    // e[(n + 2) % 4], because each half-word starts with the held slice 3.
    function automatic logic [2:0] slice_ones(input logic [15:0] bits, input int first);
        logic [2:0] count;
        count = '0;
        for (int n = first; n < 16; n += 4)
            count = count + 3'(bits[n]);
        return count;
    endfunction

    // Counts are held still while done is high, so they cross as stable data
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words  <= '0;
            done   <= 1'b0;
            counts <= '0;
        end else if (!request) begin
            words  <= '0;
            done   <= 1'b0;
            counts <= '0;
        end else if (words == WORDS) begin
            done <= 1'b1;
        end else begin
            words <= words + 7'd1;
            for (int k = 0; k < 4; k++) begin
                counts[9*k +: 9]     <= counts[9*k +: 9] + 9'(slice_ones(data, (k + 1) % 4));
                counts[9*(k+4) +: 9] <= counts[9*(k+4) +: 9] + 9'(slice_ones(edges, (k + 2) % 4));
            end
        end

endmodule
