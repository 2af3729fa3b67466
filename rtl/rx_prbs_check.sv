// ==========================================================================
// rx_prbs_check.sv  self-synchronising PRBS7 checker, x^7 + x^6 + 1
// ==========================================================================

module rx_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        arm,
    output logic        sync,
    output logic        pass,
    output logic [15:0] errors
);

    localparam int SYNC_WORDS = 4;
    localparam int PASS_WORDS = 128;

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic        good;
    logic [2:0]  sync_run;
    logic [7:0]  pass_run;
    logic        passed;

    // Bit n against bits n-6 and n-7. An all-zero word satisfies the
    // recursion, and PRBS7 never sends 16 zeros, so that word is errored.
    // One flipped bit breaks the recursion at n, n+6 and n+7, so it errs
    // one word at word positions 0 to 8 and two words at 9 to 15.
    assign stream = {data, history};

    always_comb
        for (int n = 0; n < 16; n++)
            mismatch[n] = stream[n + 7] ^ stream[n + 1] ^ stream[n];

    assign good = mismatch == '0 && data != '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history  <= '0;
            sync_run <= '0;
            pass_run <= '0;
            passed   <= 1'b0;
            errors   <= '0;
        end else begin
            history <= data[15:9];

            if (!good)
                sync_run <= '0;
            else if (sync_run != 3'(SYNC_WORDS))
                sync_run <= sync_run + 3'd1;

            if (!arm || !good)
                pass_run <= '0;
            else if (pass_run != 8'(PASS_WORDS))
                pass_run <= pass_run + 8'd1;

            if (!arm)
                passed <= 1'b0;
            else if (pass_run == 8'(PASS_WORDS))
                passed <= 1'b1;

            // Errored words from the first pass on, while armed. The count
            // wraps and is never cleared, so that it crosses in Gray code;
            // the register side counts its increments from the arm.
            if (arm && passed && !good)
                errors <= errors + 16'd1;
        end

    assign sync = sync_run == 3'(SYNC_WORDS);
    assign pass = pass_run == 8'(PASS_WORDS);

endmodule
