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
    input  logic        enable,
    input  logic [5:0]  floor,
    output logic [5:0]  code,
    output logic        at_floor
);

    // sign-sign votes on d[k] = 1
    function automatic logic [5:0] count_ones(input logic [31:0] value);
        return 6'($countones(value));
    endfunction

    logic signed [7:0] word_sum;

    assign word_sum = $signed({1'b0, count_ones(data_word & err_word), 1'b0}) - $signed({2'b0, count_ones(data_word)});

    // one step a frame
    // The code moves only at the end of a 16-word frame, so both codes of a climb probe pair see the same threshold.
    // A frame whose samples with d[k] = 1 all fell on one side moves it two codes, which halves the walk from a far
    // start code and leaves the steps near the data level at one code.
    logic signed [10:0] total;
    logic signed [10:0] frame_sum;
    logic [9:0]         ones_total;
    logic [9:0]         frame_ones;
    logic               all_above;
    logic               all_below;

    assign frame_sum  = total + 11'(word_sum);
    assign frame_ones = ones_total + 10'(count_ones(data_word));
    assign all_above  = frame_ones != 10'd0 && frame_sum == $signed({1'b0, frame_ones});
    assign all_below  = frame_ones != 10'd0 && frame_sum == -$signed({1'b0, frame_ones});

    // floor from the other bits
    // A bit whose phase has walked onto the symbol crossing sees a low level of ones that follow ones, and the code
    // would follow it down and hold the climb there. Downward steps therefore stop at the floor, which is set from
    // the other bits' codes, and a code below a floor that has risen steps up one code a frame.
    logic [5:0] down_one;
    logic [5:0] down_two;

    assign at_floor = code <= floor;
    assign down_one = (code <= floor) ? code : code - 6'd1;
    assign down_two = (code <= floor) ? code : (code <= floor + 6'd2) ? floor : code - 6'd2;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 6'd31;
            total      <= '0;
            ones_total <= '0;
        end else if (load) begin
            code       <= start_code;
            total      <= '0;
            ones_total <= '0;
        end else if (!enable) begin
            total      <= '0;
            ones_total <= '0;
        end else if (frame_word == 4'd15) begin
            total      <= '0;
            ones_total <= '0;
            if (all_above)
                code <= (code >= 6'd62) ? 6'd63 : code + 6'd2;
            else if (code < floor)
                code <= code + 6'd1;
            else if (all_below)
                code <= (code <= 6'd1) ? 6'd0 : down_two;
            else if (frame_sum > 11'sd0 && code != 6'd63)
                code <= code + 6'd1;
            else if (frame_sum < 11'sd0 && code != 6'd0)
                code <= down_one;
        end else begin
            total      <= frame_sum;
            ones_total <= frame_ones;
        end
    end

endmodule
