// ==========================================================================
// walk_counter_tb.sv  rx_vote and rx_walk_counter on words from a file
// ==========================================================================

`timescale 1ns/1ps

module walk_counter_tb;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic [15:0] data_in;
    logic [15:0] edges_in;
    logic [15:0] data;
    logic [15:0] edges;
    logic        vote_valid;
    logic        vote_up;
    logic        vote_down;
    logic [7:0]  code;
    logic        tracking;
    logic        at_min;
    logic        at_max;

    logic [31:0] words [0:65535];
    integer      count;
    integer      index;

    always #0.5 clk = ~clk;

    // capture register of rx_capture
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data  <= '0;
            edges <= '0;
        end else begin
            data  <= data_in;
            edges <= edges_in;
        end

    rx_vote vote (
        .clk, .rst_n, .enable(tracking), .data, .edges, .vote_valid, .vote_up, .vote_down
    );

    rx_walk_counter counter (
        .clk, .rst_n, .track, .hold(1'b0), .start_code(8'd128), .vote_valid, .vote_up, .vote_down,
        .code, .tracking, .at_min, .at_max
    );

    initial begin
        if (!$value$plusargs("count=%d", count)) begin
            $display("ERROR no +count");
            $finish;
        end
        $readmemh("words.hex", words, 0, count - 1);
        data_in  = '0;
        edges_in = '0;
        #2.2 rst_n = 1'b1;

        // the counter loads its start code, then tracks
        @(negedge clk) track = 1'b1;
        @(negedge clk);
        for (index = 0; index < count; index++) begin
            {data_in, edges_in} = words[index];
            @(negedge clk);
            $display("CODE %0d %0d", index, code);
        end
        $finish;
    end

endmodule
