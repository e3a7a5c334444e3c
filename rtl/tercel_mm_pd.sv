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
    input  logic              at_floor,
    output logic              probe,
    output logic              update,
    output logic signed [11:0] votes,
    output logic              sparse,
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
    // asks for a later sample.
    function automatic logic [5:0] count_ones(input logic [31:0] value);
        return 6'($countones(value));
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

    assign earlier     = {word_data[30:0], bit_before};
    assign later       = {data_word[0], word_data[31:1]};
    assign pattern_110 = word_data & earlier & ~later;
    assign pattern_011 = word_data & ~earlier & later;
    assign mm_up       = (pattern_110 & word_err) | (pattern_011 & ~word_err);
    assign mm_down     = (pattern_110 & ~word_err) | (pattern_011 & word_err);
    assign one_count   = count_ones(word_data);
    assign above_count = count_ones(word_data & word_err);
    assign mm_sum      = $signed({1'b0, count_ones(mm_up)}) - $signed({1'b0, count_ones(mm_down)});

    // climb windows
    // Each code of the probe pair is held for 8 words, and its first 4 words are skipped because a code change
    // reaches the captured words only after the interpolator, the slicers and the word registers.
    logic counted;
    logic sum_point;

    assign probe     = enable & climb & frame_word[3];
    assign counted   = frame_word[2];
    assign sum_point = climb ? (frame_word == 4'd15) : (frame_word[2:0] == 3'd7);

    // Mueller-Muller sum
    logic signed [11:0] total;

    // climb counts
    // The climb compares the fractions of ones above the DAC threshold at the two codes by cross products. A
    // difference in the ones counts alone casts no vote, and neither does a threshold outside the level's spread
    // (all above or all below), so the phase holds while the data level is still on its way.
    logic [7:0]         ones_early;
    logic [7:0]         above_early;
    logic [7:0]         ones_late;
    logic [7:0]         above_late;
    logic [7:0]         ones_late_total;
    logic [7:0]         above_late_total;
    logic [15:0]        late_share;
    logic [15:0]        early_share;
    logic signed [17:0] cross_product;
    logic signed [11:0] climb_vote;

    assign ones_late_total  = ones_late + {2'd0, one_count};
    assign above_late_total = above_late + {2'd0, above_count};
    assign late_share       = 16'(above_late_total) * 16'(ones_early);
    assign early_share      = 16'(above_early) * 16'(ones_late_total);
    assign cross_product    = $signed({2'b0, late_share}) - $signed({2'b0, early_share});
    assign climb_vote       = 12'(cross_product >>> 5);

    // sparse ones
    // Balanced data give half ones, but a slicer clock on the symbol crossing sees a one only where two ones meet,
    // about a quarter of the samples, at a level that stays flat over several codes. The climb has no gradient
    // there, so fewer than 7/16 ones over both halves of a frame asks the loop to step later until the eye returns.
    localparam logic [8:0] SPARSE_ONES = 9'd112;

    logic [8:0] frame_ones;
    logic [8:0] frame_above;
    logic       starved;

    assign frame_ones  = {1'b0, ones_early} + {1'b0, ones_late_total};
    assign frame_above = {1'b0, above_early} + {1'b0, above_late_total};

    // A DAC code held at its floor with fewer than a quarter of the ones above it means the level has collapsed, which
    // happens only near the symbol crossing. The frame then steps later like a sparse one.
    assign starved = at_floor && frame_ones != 9'd0 && {frame_above, 2'd0} < {2'd0, frame_ones};

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            total       <= '0;
            ones_early  <= '0;
            above_early <= '0;
            ones_late   <= '0;
            above_late  <= '0;
            update      <= 1'b0;
            votes       <= '0;
            sparse      <= 1'b0;
            ones        <= '0;
        end else begin
            ones <= one_count;
            if (!enable || (sum_point && climb)) begin
                ones_early  <= '0;
                above_early <= '0;
                ones_late   <= '0;
                above_late  <= '0;
            end else if (climb && counted && !frame_word[3]) begin
                ones_early  <= ones_early + {2'd0, one_count};
                above_early <= above_early + {2'd0, above_count};
            end else if (climb && counted) begin
                ones_late  <= ones_late_total;
                above_late <= above_late_total;
            end
            if (!enable) begin
                total  <= '0;
                update <= 1'b0;
                sparse <= 1'b0;
            end else if (sum_point) begin
                total  <= '0;
                update <= 1'b1;
                votes  <= (climb ? climb_vote : total + 12'(mm_sum)) + 12'(lock_bias);
                sparse <= climb && (frame_ones < SPARSE_ONES || starved);
            end else begin
                total  <= total + 12'(mm_sum);
                update <= 1'b0;
            end
        end
    end

endmodule
