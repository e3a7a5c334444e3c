// ---------------------------------------------------------------------------
// tercel_mm_pd.sv : phase votes of one bit, with the lock bias
// ---------------------------------------------------------------------------
module tercel_mm_pd (
    input  logic              wclk,
    input  logic              rst_n,
    input  logic [31:0]       data_word,
    input  logic [31:0]       err_word,
    input  logic [3:0]        frame_word,
    input  logic              enable,
    input  logic              climb,
    input  logic signed [7:0] lock_bias,
    output logic              probe,
    output logic              update,
    output logic signed [11:0] votes,
    output logic [5:0]        ones
);

    // one word of context on each side
    logic [31:0] word_data;
    logic [31:0] word_err;
    logic        bit_before;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            word_data  <= '0;
            word_err   <= '0;
            bit_before <= 1'b0;
        end else begin
            word_data  <= data_word;
            word_err   <= err_word;
            bit_before <= word_data[31];
        end
    end

    // votes of one word
    // Pattern 110 gives e[k] and pattern 011 gives its inverse, both read as sign(h(+1) - h(-1)), so a positive sum
    // asks for a later sample. The level sum is the data-level loop's own vote, which the climb compares across codes.
    function automatic logic [5:0] count_ones(input logic [31:0] value);
        logic [5:0] total;
        total = '0;
        for (int k = 0; k < 32; k++)
            total = total + {5'd0, value[k]};
        return total;
    endfunction

    logic [31:0]       earlier;
    logic [31:0]       later;
    logic [31:0]       pattern_110;
    logic [31:0]       pattern_011;
    logic [31:0]       mm_up;
    logic [31:0]       mm_down;
    logic [5:0]        one_count;
    logic [5:0]        above_count;
    logic signed [6:0] mm_sum;
    logic signed [6:0] level_sum;

    assign earlier     = {word_data[30:0], bit_before};
    assign later       = {data_word[0], word_data[31:1]};
    assign pattern_110 = word_data & earlier & ~later;
    assign pattern_011 = word_data & ~earlier & later;
    assign mm_up       = (pattern_110 & word_err) | (pattern_011 & ~word_err);
    assign mm_down     = (pattern_110 & ~word_err) | (pattern_011 & word_err);
    assign one_count   = count_ones(word_data);
    assign above_count = count_ones(word_data & word_err);
    assign mm_sum      = $signed({1'b0, count_ones(mm_up)}) - $signed({1'b0, count_ones(mm_down)});
    assign level_sum   = $signed({1'b0, above_count}) - $signed({1'b0, one_count - above_count});

    // climb windows
    // Each code of the probe pair is held for 8 words, and its first 4 words are skipped because a code change
    // reaches the captured words only after the interpolator, the slicers and the word registers.
    logic counted;
    logic sum_point;

    assign probe     = enable & climb & frame_word[3];
    assign counted   = frame_word[2];
    assign sum_point = climb ? (frame_word == 4'd15) : (frame_word[2:0] == 3'd7);

    // accumulation
    logic signed [11:0] total;
    logic signed [11:0] word_vote;

    always_comb begin
        if (!climb)
            word_vote = 12'(mm_sum);
        else if (!counted)
            word_vote = '0;
        else if (frame_word[3])
            word_vote = 12'(level_sum);
        else
            word_vote = -12'(level_sum);
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            total  <= '0;
            update <= 1'b0;
            votes  <= '0;
            ones   <= '0;
        end else begin
            ones <= one_count;
            if (!enable) begin
                total  <= '0;
                update <= 1'b0;
            end else if (sum_point) begin
                total  <= '0;
                update <= 1'b1;
                votes  <= total + word_vote + 12'(lock_bias);
            end else begin
                total  <= total + word_vote;
                update <= 1'b0;
            end
        end
    end

endmodule
