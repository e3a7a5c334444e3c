// ---------------------------------------------------------------------------
// tercel_prbs_check.sv : self-seeding PRBS7 checker of one bit
// ---------------------------------------------------------------------------
module tercel_prbs_check (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [31:0] data_word,
    input  logic        clear,
    input  logic        enable,
    input  logic        counting,
    output logic [6:0]  word_errors,
    output logic        word_bad,
    output logic [31:0] errors
);

    // A word with more mismatches than this is taken as lost alignment, and the next word seeds the register again.
    localparam int RESEED_LIMIT = 8;

    function automatic logic [5:0] count_ones(input logic [31:0] value);
        return 6'($countones(value));
    endfunction

    logic       seeded;
    logic [6:0] history;
    logic [6:0] last_bits;

    // expected bits and mismatches
    logic [38:0] expected;
    logic [31:0] compared;
    logic [31:0] wrong;
    logic [5:0]  mismatches;

    always_comb begin
        expected = '0;
        if (seeded)
            expected[6:0] = history;
        else
            expected[6:0] = data_word[6:0];
        for (int n = 7; n < 39; n++)
            expected[n] = expected[n - 7] ^ expected[n - 6];
    end

    // an unseeded word compares its last 25 bits against its own first 7
    assign compared   = seeded ? expected[38:7] : {expected[31:7], data_word[6:0]};
    assign wrong      = data_word ^ compared;
    assign mismatches = count_ones(wrong);

    // runs of seven zeros
    // A run is counted on the bit that completes its seventh zero, found as a one followed by seven zeros, so a
    // longer run counts once. last_bits holds the previous word's last seven bits, all ones after a clear.
    logic [38:0] received;
    logic [31:0] run_ends;
    logic [5:0]  zero_runs;

    assign received = {data_word, last_bits};

    always_comb begin
        for (int k = 0; k < 32; k++)
            run_ends[k] = (received[k + 7 -: 7] == 7'd0) && received[k];
    end

    assign zero_runs = count_ones(run_ends);

    // counting
    // The checker runs through the scan as well, where the sequencer sums word_errors at each code, but only the
    // check counts into the error register.
    logic [32:0] errors_sum;

    assign word_errors = {1'b0, mismatches} + {1'b0, zero_runs};
    assign errors_sum  = {1'b0, errors} + 33'(word_errors);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            seeded    <= 1'b0;
            history   <= '0;
            last_bits <= '1;
            word_bad  <= 1'b0;
            errors    <= '0;
        end else if (clear) begin
            seeded    <= 1'b0;
            history   <= '0;
            last_bits <= '1;
            word_bad  <= 1'b0;
            errors    <= '0;
        end else if (enable) begin
            seeded    <= (mismatches <= 6'(RESEED_LIMIT));
            history   <= seeded ? expected[38:32] : expected[31:25];
            last_bits <= data_word[31:25];
            if (counting) begin
                word_bad <= (word_errors != 7'd0);
                errors   <= errors_sum[32] ? '1 : errors_sum[31:0];
            end
        end
    end

endmodule
