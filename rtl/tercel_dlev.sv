// ---------------------------------------------------------------------------
// tercel_dlev.sv : data-level loop of one bit
// ---------------------------------------------------------------------------
module tercel_dlev (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [31:0] data_word,
    input  logic [31:0] err_word,
    input  logic [3:0]  frame_word,
    input  logic        load,
    input  logic [5:0]  start_code,
    input  logic        search_begin,
    input  logic        search_count,
    input  logic        search_step,
    input  logic        enable,
    output logic [5:0]  code,
    output logic [5:0]  zeros
);

    // counts of one word on d[k] = 0
    // The error slicer reads 1 when v > -T, so a zero with err 0 lies beyond the threshold and asks for a larger
    // code. The counts are registered before any sum, so the search and the loop each act one cycle after their word.
    logic [5:0] beyond;
    logic [5:0] word_zeros;
    logic [5:0] word_beyond;

    assign zeros  = 6'($countones(~data_word));
    assign beyond = 6'($countones(~data_word & ~err_word));

    // loop action of the previous word
    localparam logic [1:0] HOLD  = 2'd0;
    localparam logic [1:0] CLEAR = 2'd1;
    localparam logic [1:0] SUM   = 2'd2;
    localparam logic [1:0] STEP  = 2'd3;

    logic [1:0] action;
    logic [1:0] action_next;
    logic       counted;

    always_comb begin
        if (load || search_begin || search_step || search_count)
            action_next = HOLD;
        else if (!enable)
            action_next = CLEAR;
        else if (frame_word == 4'd15)
            action_next = STEP;
        else
            action_next = SUM;
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            word_zeros  <= '0;
            word_beyond <= '0;
            action      <= HOLD;
            counted     <= 1'b0;
        end else begin
            word_zeros  <= zeros;
            word_beyond <= beyond;
            action      <= action_next;
            counted     <= search_count && !load && !search_begin && !search_step;
        end
    end

    // successive approximation
    // Each trial sets the next lower bit of the code and keeps it when most zeros lie beyond the threshold, so six
    // trials find the level's code from any start. The trial's last word arrives with its step.
    logic [2:0] trial;
    logic [8:0] trial_zeros;
    logic [8:0] trial_beyond;
    logic [8:0] search_zeros;
    logic [8:0] search_beyond;
    logic       keep;

    assign search_zeros  = counted ? trial_zeros + {3'd0, word_zeros} : trial_zeros;
    assign search_beyond = counted ? trial_beyond + {3'd0, word_beyond} : trial_beyond;
    assign keep          = {search_beyond, 1'b0} > {1'b0, search_zeros};

    // sign-sign votes, one step a frame
    // A frame whose samples with d[k] = 0 all fell on one side moves the code two codes, which halves the walk
    // after a step of the level and leaves the steps near it at one code.
    logic signed [7:0]  word_sum;
    logic signed [10:0] total;
    logic signed [10:0] frame_sum;
    logic [9:0]         zeros_total;
    logic [9:0]         frame_zeros;
    logic               all_beyond;
    logic               all_inside;

    assign word_sum    = $signed({1'b0, word_beyond, 1'b0}) - $signed({2'b0, word_zeros});
    assign frame_sum   = total + 11'(word_sum);
    assign frame_zeros = zeros_total + 10'(word_zeros);
    assign all_beyond  = frame_zeros != 10'd0 && frame_sum == $signed({1'b0, frame_zeros});
    assign all_inside  = frame_zeros != 10'd0 && frame_sum == -$signed({1'b0, frame_zeros});

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= 6'd31;
            trial        <= '0;
            trial_zeros  <= '0;
            trial_beyond <= '0;
            total        <= '0;
            zeros_total  <= '0;
        end else if (load) begin
            code         <= start_code;
            trial        <= '0;
            trial_zeros  <= '0;
            trial_beyond <= '0;
            total        <= '0;
            zeros_total  <= '0;
        end else if (search_begin) begin
            code         <= 6'd32;
            trial        <= 3'd5;
            trial_zeros  <= '0;
            trial_beyond <= '0;
        end else if (search_step) begin
            if (!keep)
                code[trial] <= 1'b0;
            if (trial != 3'd0)
                code[trial - 3'd1] <= 1'b1;
            trial        <= (trial == 3'd0) ? 3'd0 : trial - 3'd1;
            trial_zeros  <= '0;
            trial_beyond <= '0;
        end else begin
            if (counted) begin
                trial_zeros  <= search_zeros;
                trial_beyond <= search_beyond;
            end
            case (action)
                CLEAR: begin
                    total       <= '0;
                    zeros_total <= '0;
                end
                SUM: begin
                    total       <= frame_sum;
                    zeros_total <= frame_zeros;
                end
                STEP: begin
                    total       <= '0;
                    zeros_total <= '0;
                    if (all_beyond)
                        code <= (code >= 6'd62) ? 6'd63 : code + 6'd2;
                    else if (all_inside)
                        code <= (code <= 6'd1) ? 6'd0 : code - 6'd2;
                    else if (frame_sum > 11'sd0 && code != 6'd63)
                        code <= code + 6'd1;
                    else if (frame_sum < 11'sd0 && code != 6'd0)
                        code <= code - 6'd1;
                end
                default: ;
            endcase
        end
    end

endmodule
