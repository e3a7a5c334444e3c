// ---------------------------------------------------------------------------
// tercel_pi_filter.sv : phase loop filter and interpolator lines
// ---------------------------------------------------------------------------
module tercel_pi_filter (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic               load,
    input  logic [5:0]         start_code,
    input  logic               placing,
    input  logic [5:0]         place_code,
    input  logic               enable,
    input  logic               update,
    input  logic signed [11:0] votes,
    input  logic [3:0]         integral_shift,
    input  logic [7:0]         dead_band,
    output logic [5:0]         code,
    output logic               arrived,
    output logic [15:0]        therm,
    output logic [1:0]         sign
);

    localparam logic signed [15:0] INTEGRAL_LIMIT = 16'sd4095;

    // thermometer count and signs of a code
    function automatic logic [17:0] code_lines(input logic [5:0] value);
        logic [1:0] quadrant;
        logic [4:0] count;
        logic       sign_i;
        logic       sign_q;
        quadrant = value[5:4];
        count    = (quadrant[0] == 1'b0) ? {1'b0, value[3:0]} : 5'd16 - {1'b0, value[3:0]};
        sign_i   = (quadrant == 2'd0) || (quadrant == 2'd3);
        sign_q   = (quadrant == 2'd0) || (quadrant == 2'd1);
        code_lines[15:0] = ~(16'hFFFF << count);
        code_lines[16] = sign_i;
        code_lines[17] = sign_q;
    endfunction

    // proportional-integral step
    // The integral term is shifted into its own register a cycle after the integral moves, which is in time for
    // the next update 8 words later, so the shift stays out of the path from the votes to the code.
    logic signed [15:0] integral;
    logic signed [15:0] integral_next;
    logic signed [12:0] integral_term;
    logic signed [15:0] control;
    logic signed [15:0] band;

    assign band    = 16'(dead_band);
    assign control = 16'(votes) + 16'(integral_term);

    always_comb begin
        integral_next = integral + 16'(votes);
        if (integral_next > INTEGRAL_LIMIT)
            integral_next = INTEGRAL_LIMIT;
        else if (integral_next < -INTEGRAL_LIMIT)
            integral_next = -INTEGRAL_LIMIT;
    end

    // the shift rounds towards zero, so a small negative integral does not keep stepping the code down
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
            integral_term <= '0;
        else if (integral < 0)
            integral_term <= 13'(-((-integral) >>> integral_shift));
        else
            integral_term <= 13'(integral >>> integral_shift);
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            integral <= '0;
        end else if (load) begin
            code     <= start_code;
            integral <= '0;
        end else if (placing) begin
            code     <= place_code;
            integral <= '0;
        end else if (enable && update && votes != 0) begin
            // an update without votes says nothing, so neither path moves the code on it
            integral <= integral_next;
            if (control > band)
                code <= code + 6'd1;
            else if (control < -band)
                code <= code - 6'd1;
        end
    end

    // line walker
    // The lines move towards the code one write a cycle, by the shorter way round. A sign is written first only
    // where its own phase already has no current, otherwise the thermometer line goes first and empties it. A
    // corner step that has begun is finished before the walker turns, because turning halfway would leave two
    // thermometer lines to change.
    logic [5:0]  written;
    logic [5:0]  heading;
    logic        mid_step;
    logic [5:0]  distance;
    logic [5:0]  neighbour;
    logic [17:0] lines;
    logic [17:0] wanted;
    logic [17:0] changed;
    logic [17:0] lines_next;
    logic        sign_i_free;
    logic        sign_q_free;

    assign distance  = code - written;
    assign mid_step  = (lines != code_lines(written));
    assign neighbour = mid_step ? heading : (distance[5] ? written - 6'd1 : written + 6'd1);
    assign wanted    = code_lines(neighbour);
    assign changed   = lines ^ wanted;
    assign arrived   = (distance == 6'd0) && !mid_step && (!placing || code == place_code);

    assign sign_i_free = &lines[15:0];
    assign sign_q_free = ~|lines[15:0];

    always_comb begin
        lines_next = lines;
        if (changed[16] && sign_i_free)
            lines_next[16] = wanted[16];
        else if (changed[17] && sign_q_free)
            lines_next[17] = wanted[17];
        else if (|changed[15:0])
            lines_next[15:0] = wanted[15:0];
        else
            lines_next[17:16] = wanted[17:16];
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            written <= '0;
            heading <= '0;
            lines   <= code_lines(6'd0);
        end else if (!arrived) begin
            lines   <= lines_next;
            heading <= neighbour;
            if (lines_next == wanted)
                written <= neighbour;
        end
    end

    assign therm = lines[15:0];
    assign sign  = lines[17:16];

endmodule
