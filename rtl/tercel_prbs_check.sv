// ---------------------------------------------------------------------------
// tercel_prbs_check.sv : self-seeding PRBS7 checker of one bit
// ---------------------------------------------------------------------------
module tercel_prbs_check (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [31:0] data_word,
    input  logic        clear,
    input  logic        enable,
    output logic        word_bad,
    output logic [31:0] errors
);

    // A word with more mismatches than this is taken as lost alignment, and the next word seeds the register again.
    localparam int RESEED_LIMIT = 8;
    localparam int ZERO_RUN     = 7;

    logic       seeded;
    logic [6:0] history;
    logic [2:0] zero_run;

    // expected bits and mismatches
    logic [38:0] expected;
    logic [5:0]  mismatches;
    logic [2:0]  run;
    logic [5:0]  zero_runs;

    always_comb begin
        expected = '0;
        if (seeded)
            expected[6:0] = history;
        else
            expected[6:0] = data_word[6:0];
        for (int n = 7; n < 39; n++)
            expected[n] = expected[n - 7] ^ expected[n - 6];

        // an unseeded word compares its last 25 bits against its own first 7
        mismatches = '0;
        for (int k = 0; k < 32; k++) begin
            if (seeded && data_word[k] != expected[k + 7])
                mismatches = mismatches + 6'd1;
            else if (!seeded && k >= 7 && data_word[k] != expected[k])
                mismatches = mismatches + 6'd1;
        end

        // runs of seven zeros, each counted once
        run       = zero_run;
        zero_runs = '0;
        for (int k = 0; k < 32; k++) begin
            if (data_word[k]) begin
                run = '0;
            end else if (run != 3'(ZERO_RUN)) begin
                run = run + 3'd1;
                if (run == 3'(ZERO_RUN))
                    zero_runs = zero_runs + 6'd1;
            end
        end
    end

    // counting
    logic [6:0]  word_errors;
    logic [32:0] errors_sum;

    assign word_errors = {1'b0, mismatches} + {1'b0, zero_runs};
    assign errors_sum  = {1'b0, errors} + 33'(word_errors);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            seeded   <= 1'b0;
            history  <= '0;
            zero_run <= '0;
            word_bad <= 1'b0;
            errors   <= '0;
        end else if (clear) begin
            seeded   <= 1'b0;
            history  <= '0;
            zero_run <= '0;
            word_bad <= 1'b0;
            errors   <= '0;
        end else if (enable) begin
            seeded   <= (mismatches <= 6'(RESEED_LIMIT));
            history  <= seeded ? expected[38:32] : expected[31:25];
            zero_run <= run;
            word_bad <= (word_errors != 7'd0);
            errors   <= errors_sum[32] ? '1 : errors_sum[31:0];
        end
    end

endmodule
