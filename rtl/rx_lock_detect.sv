// ==========================================================================
// rx_lock_detect.sv  pattern-free lock detector on isolated edge samples
// ==========================================================================

module rx_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        freeze,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    input  logic [15:0] window,
    input  logic [7:0]  limit,
    input  logic [15:0] idle_limit,
    output logic        in_lock,
    output logic        lost
);

    logic        last_bit;
    logic [15:0] previous;
    logic [15:0] isolated_held;
    logic        transition_held;
    logic [4:0]  isolated;
    logic [15:0] words;
    logic [8:0]  total;
    logic [9:0]  total_next;
    logic [15:0] idle;
    logic        good_before;
    logic [1:0]  bad_run;

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    // An edge sample that differs from the data bits on both sides of it
    // sits inside a bit, which a locked ring never does. Isolated data
    // samples are normal at lock (a single bit with both edges read the
    // other way), so only edge positions count. Edges 0, 4, 8 and 12 lie
    // between two retimed slice groups and are left out, so that a
    // wrong group order still reads as lock and fails the PRBS check.
    localparam logic [15:0] INSIDE_GROUPS = 16'hEEEE;
    localparam int          LOST_WINDOWS  = 4;
    assign previous   = {data[14:0], last_bit};
    assign isolated   = ones(isolated_held);
    assign total_next = 10'(total) + 10'(isolated);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_bit        <= 1'b0;
            isolated_held   <= '0;
            transition_held <= 1'b0;
            words           <= '0;
            total           <= '0;
            idle            <= '0;
            good_before     <= 1'b0;
            bad_run         <= '0;
            in_lock         <= 1'b0;
            lost            <= 1'b0;
        end else begin
            last_bit        <= data[15];
            isolated_held   <= (previous ^ edges) & (edges ^ data) & INSIDE_GROUPS;
            transition_held <= {data, last_bit} != '0 && {data, last_bit} != '1;

            if (!enable) begin
                words       <= '0;
                total       <= '0;
                idle        <= '0;
                good_before <= 1'b0;
                bad_run     <= '0;
                in_lock     <= 1'b0;
                lost        <= 1'b0;
            end else if (freeze) begin
                words <= '0;
                total <= '0;
                idle  <= '0;

            // Windows of words that hold a transition. Lock is found on two
            // good windows in a row and lost on four bad ones. A slip that
            // the loops take up within two windows (a step of the data's
            // rate) can touch three, and the lane receives again after it.
            end else if (transition_held) begin
                idle <= '0;
                if (words + 16'd1 >= window) begin
                    words <= '0;
                    total <= '0;
                    if (total_next <= 10'(limit)) begin
                        good_before <= 1'b1;
                        bad_run     <= '0;
                        in_lock     <= in_lock || good_before;
                    end else begin
                        good_before <= 1'b0;
                        if (bad_run == 2'(LOST_WINDOWS - 1)) begin
                            in_lock <= 1'b0;
                            lost    <= lost || in_lock;
                        end else begin
                            bad_run <= bad_run + 2'd1;
                        end
                    end
                end else begin
                    words <= words + 16'd1;
                    total <= total_next[9] ? '1 : total_next[8:0];
                end

            // a lane with no transitions for too long has lost its data
            end else if (idle + 16'd1 >= idle_limit) begin
                idle        <= '0;
                words       <= '0;
                total       <= '0;
                good_before <= 1'b0;
                bad_run     <= '0;
                in_lock     <= 1'b0;
                lost        <= lost || in_lock;
            end else begin
                idle <= idle + 16'd1;
            end
        end

endmodule
