// ==========================================================================
// rx_walk_counter.sv  random-walk filter and saturating DAC counter
// ==========================================================================

module rx_walk_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track,
    input  logic       hold,
    input  logic [7:0] start_code,
    input  logic       vote_valid,
    input  logic       vote_up,
    input  logic       vote_down,
    output logic [7:0] code,
    output logic       tracking,
    output logic       at_min,
    output logic       at_max
);

    localparam logic [1:0] RUN_LENGTH = 2'd3;

    logic [1:0] run;
    logic       run_up;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code     <= '0;
            tracking <= 1'b0;
            run      <= '0;
            run_up   <= 1'b0;
        end else if (!track) begin
            tracking <= 1'b0;
            run      <= '0;
        end else if (!tracking) begin
            code     <= start_code;
            tracking <= 1'b1;
            run      <= '0;
        end else if (hold) begin
            run <= '0;
        end else if (vote_valid) begin
            if (!vote_up && !vote_down) begin
                run <= '0;
            end else if (run != 0 && run_up == vote_up) begin
                if (run + 2'd1 == RUN_LENGTH) begin
                    run <= '0;
                    if (vote_up && code != 8'hFF)
                        code <= code + 8'd1;
                    else if (vote_down && code != 8'h00)
                        code <= code - 8'd1;
                end else begin
                    run <= run + 2'd1;
                end
            end else begin
                run    <= 2'd1;
                run_up <= vote_up;
            end
        end

    // Registered so that a synchroniser never samples the decode while the
    // code dithers between 0x7F and 0x80
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            at_min <= 1'b0;
            at_max <= 1'b0;
        end else begin
            at_min <= code == 8'h00;
            at_max <= code == 8'hFF;
        end

endmodule
