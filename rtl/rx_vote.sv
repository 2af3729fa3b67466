// ==========================================================================
// rx_vote.sv  Alexander votes summed over 16 words
// ==========================================================================

module rx_vote (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    output logic        vote_valid,
    output logic        vote_up,
    output logic        vote_down
);

    logic              last_bit;
    logic [15:0]       previous;
    logic [15:0]       late;
    logic [15:0]       early;
    logic [15:0]       late_held;
    logic [15:0]       early_held;
    logic signed [9:0] total;
    logic signed [9:0] sum;
    logic [3:0]        words;

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    // Edge against its neighbours. Late: the edge sample already took the
    // new bit, so the ring must speed up (code up).
    assign previous = {data[14:0], last_bit};
    assign late     = previous ^ edges;
    assign early    = edges ^ data;

    assign sum = total + $signed({5'b0, ones(late_held)}) - $signed({5'b0, ones(early_held)});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_bit   <= 1'b0;
            late_held  <= '0;
            early_held <= '0;
            total      <= '0;
            words      <= '0;
            vote_valid <= 1'b0;
            vote_up    <= 1'b0;
            vote_down  <= 1'b0;
        end else begin
            last_bit   <= data[15];
            late_held  <= late;
            early_held <= early;
            vote_valid <= 1'b0;
            vote_up    <= 1'b0;
            vote_down  <= 1'b0;

            if (!enable) begin
                total <= '0;
                words <= '0;
            end else if (words == 4'd15) begin
                vote_valid <= 1'b1;
                vote_up    <= sum > 0;
                vote_down  <= sum < 0;
                total      <= '0;
                words      <= '0;
            end else begin
                total <= sum;
                words <= words + 4'd1;
            end
        end

endmodule
