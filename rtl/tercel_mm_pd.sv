// ---------------------------------------------------------------------------
// tercel_mm_pd.sv : Mueller-Muller votes of one bit
// ---------------------------------------------------------------------------
module tercel_mm_pd (
    input  logic              wclk,
    input  logic              rst_n,
    input  logic [31:0]       data_word,
    input  logic [31:0]       err_word,
    input  logic [2:0]        frame_word,
    input  logic              enable,
    input  logic              loop_sign,
    input  logic signed [9:0] centre_votes,
    output logic signed [6:0] word_votes,
    output logic              update,
    output logic signed [11:0] votes
);

    // one bit of context on each side
    // The votes of a word are taken for the last bit of the previous word and the first 31 bits of this one, so
    // every bit has its later neighbour in hand and the word needs no register of its own.
    logic [1:0]  data_before;
    logic        err_before;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            data_before <= '0;
            err_before  <= 1'b0;
        end else begin
            data_before <= data_word[31:30];
            err_before  <= err_word[31];
        end
    end

    // votes of one word
    // The error slicer sits at the -1 level, so only d[k] = 0 carries a valid error sample. Pattern 100 gives e[k]
    // and pattern 001 gives its inverse, both read as sign(h(+1) - h(-1)), so a positive sum asks for a later sample.
    logic [31:0]       centre;
    logic [31:0]       earlier;
    logic [31:0]       later;
    logic [31:0]       centre_err;
    logic [31:0]       pattern_100;
    logic [31:0]       pattern_001;
    logic [31:0]       mm_up;
    logic [31:0]       mm_down;
    logic signed [6:0] word_sum;

    assign centre      = {data_word[30:0], data_before[1]};
    assign earlier     = {data_word[29:0], data_before};
    assign later       = data_word;
    assign centre_err  = {err_word[30:0], err_before};
    assign pattern_100 = ~centre & earlier & ~later;
    assign pattern_001 = ~centre & ~earlier & later;
    assign mm_up       = (pattern_100 & centre_err) | (pattern_001 & ~centre_err);
    assign mm_down     = (pattern_100 & ~centre_err) | (pattern_001 & centre_err);
    assign word_sum    = $signed({1'b0, 6'($countones(mm_up))}) - $signed({1'b0, 6'($countones(mm_down))});

    // loop update every 8 words
    // The vote measured at the scanned code is taken off every update, so the loop rests there, and the loop sign
    // turns the sum so that a later code always draws a smaller vote.
    logic signed [11:0] total;
    logic signed [11:0] total_next;
    logic signed [11:0] centred;

    assign total_next = total + 12'(word_votes);
    assign centred    = total_next - 12'(centre_votes);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            word_votes <= '0;
            total      <= '0;
            update     <= 1'b0;
            votes      <= '0;
        end else begin
            word_votes <= word_sum;
            if (!enable) begin
                total  <= '0;
                update <= 1'b0;
            end else if (frame_word == 3'd7) begin
                total  <= '0;
                update <= 1'b1;
                votes  <= loop_sign ? -centred : centred;
            end else begin
                total  <= total_next;
                update <= 1'b0;
            end
        end
    end

endmodule
