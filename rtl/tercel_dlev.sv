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
    output logic [5:0]  ones
);

    // counts of one word on d[k] = 1
    // The counts are registered before any sum, so the search and the loop each act one cycle after their word.
    logic [5:0] above;
    logic [5:0] word_ones;
    logic [5:0] word_above;

    assign ones  = 6'($countones(data_word));
    assign above = 6'($countones(data_word & err_word));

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
            word_ones  <= '0;
            word_above <= '0;
            action     <= HOLD;
            counted    <= 1'b0;
        end else begin
            word_ones  <= ones;
            word_above <= above;
            action     <= action_next;
            counted    <= search_count && !load && !search_begin && !search_step;
        end
    end

    // successive approximation
    // Each trial sets the next lower bit of the code and keeps it when most ones lie above the threshold, so six
    // trials find the level's code from any start. The trial's last word arrives with its step.
    logic [2:0] trial;
    logic [8:0] trial_ones;
    logic [8:0] trial_above;
    logic [8:0] search_ones;
    logic [8:0] search_above;
    logic       keep;

    assign search_ones  = counted ? trial_ones + {3'd0, word_ones} : trial_ones;
    assign search_above = counted ? trial_above + {3'd0, word_above} : trial_above;
    assign keep         = {search_above, 1'b0} > {1'b0, search_ones};

    // sign-sign votes, one step a frame
    // A frame whose samples with d[k] = 1 all fell on one side moves the code two codes, which halves the walk
    // after a step of the level and leaves the steps near it at one code.
    logic signed [7:0]  word_sum;
    logic signed [10:0] total;
    logic signed [10:0] frame_sum;
    logic [9:0]         ones_total;
    logic [9:0]         frame_ones;
    logic               all_above;
    logic               all_below;

    assign word_sum   = $signed({1'b0, word_above, 1'b0}) - $signed({2'b0, word_ones});
    assign frame_sum  = total + 11'(word_sum);
    assign frame_ones = ones_total + 10'(word_ones);
    assign all_above  = frame_ones != 10'd0 && frame_sum == $signed({1'b0, frame_ones});
    assign all_below  = frame_ones != 10'd0 && frame_sum == -$signed({1'b0, frame_ones});

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= 6'd31;
            trial       <= '0;
            trial_ones  <= '0;
            trial_above <= '0;
            total       <= '0;
            ones_total  <= '0;
        end else if (load) begin
            code        <= start_code;
            trial       <= '0;
            trial_ones  <= '0;
            trial_above <= '0;
            total       <= '0;
            ones_total  <= '0;
        end else if (search_begin) begin
            code        <= 6'd32;
            trial       <= 3'd5;
            trial_ones  <= '0;
            trial_above <= '0;
        end else if (search_step) begin
            if (!keep)
                code[trial] <= 1'b0;
            if (trial != 3'd0)
                code[trial - 3'd1] <= 1'b1;
            trial       <= (trial == 3'd0) ? 3'd0 : trial - 3'd1;
            trial_ones  <= '0;
            trial_above <= '0;
        end else begin
            if (counted) begin
                trial_ones  <= search_ones;
                trial_above <= search_above;
            end
            case (action)
                CLEAR: begin
                    total      <= '0;
                    ones_total <= '0;
                end
                SUM: begin
                    total      <= frame_sum;
                    ones_total <= frame_ones;
                end
                STEP: begin
                    total      <= '0;
                    ones_total <= '0;
                    if (all_above)
                        code <= (code >= 6'd62) ? 6'd63 : code + 6'd2;
                    else if (all_below)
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
