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
    // The word is compared both against the running register and against its own first seven bits, and seeded
    // picks one count only at the end, because it closes a loop through the count to its own input.
    logic [38:0] running_expected;
    logic [38:0] self_expected;
    logic [31:0] running_wrong;
    logic [31:0] self_wrong;
    logic [5:0]  running_mismatches;
    logic [5:0]  self_mismatches;
    logic [31:0] wrong;
    logic [5:0]  mismatches;
    logic        aligned;

    always_comb begin
        running_expected = '0;
        self_expected    = '0;
        running_expected[6:0] = history;
        self_expected[6:0]    = data_word[6:0];
        for (int n = 7; n < 39; n++) begin
            running_expected[n] = running_expected[n - 7] ^ running_expected[n - 6];
            self_expected[n]    = self_expected[n - 7] ^ self_expected[n - 6];
        end
    end

    // an unseeded word compares its last 25 bits against its own first 7
    assign running_wrong      = data_word ^ running_expected[38:7];
    assign self_wrong         = data_word ^ {self_expected[31:7], data_word[6:0]};
    assign running_mismatches = count_ones(running_wrong);
    assign self_mismatches    = count_ones(self_wrong);
    assign wrong              = seeded ? running_wrong : self_wrong;
    assign mismatches         = seeded ? running_mismatches : self_mismatches;
    assign aligned            = seeded ? running_mismatches <= 6'(RESEED_LIMIT) : self_mismatches <= 6'(RESEED_LIMIT);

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
    // check counts into the error register. The word's count is registered before any sum, so word_errors and the
    // error register trail the word by one cycle, while word_bad takes its word at once from the mismatch bits.
    logic [6:0]  word_sum;
    logic        counted;
    logic [32:0] errors_sum;

    assign word_sum   = {1'b0, mismatches} + {1'b0, zero_runs};
    assign errors_sum = {1'b0, errors} + 33'(word_errors);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            seeded      <= 1'b0;
            history     <= '0;
            last_bits   <= '1;
            word_bad    <= 1'b0;
            word_errors <= '0;
            counted     <= 1'b0;
            errors      <= '0;
        end else if (clear) begin
            seeded      <= 1'b0;
            history     <= '0;
            last_bits   <= '1;
            word_bad    <= 1'b0;
            word_errors <= '0;
            counted     <= 1'b0;
            errors      <= '0;
        end else begin
            if (enable) begin
                seeded      <= aligned;
                history     <= seeded ? running_expected[38:32] : self_expected[31:25];
                last_bits   <= data_word[31:25];
                word_errors <= word_sum;
                if (counting)
                    word_bad <= (|wrong) || (|run_ends);
            end
            counted <= enable && counting;
            if (counted)
                errors <= errors_sum[32] ? '1 : errors_sum[31:0];
        end
    end

endmodule
