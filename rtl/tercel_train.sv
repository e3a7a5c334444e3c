// ---------------------------------------------------------------------------
// tercel_train.sv : training sequencer and lock detection
// ---------------------------------------------------------------------------
module tercel_train (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  clock_seen,
    input  logic [47:0] phase_codes,
    input  logic [47:0] dac_codes,
    input  logic [47:0] ones,
    input  logic [7:0]  word_bad,
    input  logic [15:0] word_clock_timeout,
    input  logic [23:0] lock_timeout,
    input  logic [15:0] check_words,
    input  logic [23:0] check_timeout,
    output logic [2:0]  state,
    output logic [2:0]  failed_state,
    output logic        trained,
    output logic        train_fail,
    output logic        load,
    output logic        choose,
    output logic        loops_enable,
    output logic        check_clear,
    output logic        check_enable,
    output logic [3:0]  frame_word,
    output logic [7:0]  locked,
    output logic [191:0] lock_words
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] EDGE   = 3'd2;
    localparam logic [2:0] ADAPT  = 3'd3;
    localparam logic [2:0] CHECK  = 3'd4;
    localparam logic [2:0] DONE   = 3'd5;
    localparam logic [2:0] FAIL   = 3'd6;

    localparam int EDGE_WORDS   = 5;
    localparam int LOCK_WINDOW  = 64;
    localparam int LOCK_SAMPLES = 256;

    // sequencer
    logic [23:0] timer;
    logic [15:0] clean_words [8];
    logic        all_clean;

    always_comb begin
        all_clean = 1'b1;
        for (int b = 0; b < 8; b++)
            if (clean_words[b] < check_words)
                all_clean = 1'b0;
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            failed_state <= IDLE;
            timer        <= '0;
        end else if (start) begin
            state        <= SETTLE;
            failed_state <= IDLE;
            timer        <= '0;
        end else begin
            timer <= (timer == '1) ? timer : timer + 24'd1;
            case (state)
                SETTLE:
                    if (&clock_seen) begin
                        state <= EDGE;
                        timer <= '0;
                    end else if (timer >= {8'd0, word_clock_timeout}) begin
                        state        <= FAIL;
                        failed_state <= SETTLE;
                    end
                EDGE:
                    if (timer == 24'(EDGE_WORDS - 1)) begin
                        state <= ADAPT;
                        timer <= '0;
                    end
                ADAPT:
                    if (&locked) begin
                        state <= CHECK;
                        timer <= '0;
                    end else if (timer >= lock_timeout) begin
                        state        <= FAIL;
                        failed_state <= ADAPT;
                    end
                CHECK:
                    if (all_clean && timer != '0) begin
                        state <= DONE;
                    end else if (timer >= check_timeout) begin
                        state        <= FAIL;
                        failed_state <= CHECK;
                    end
                default: ;
            endcase
        end
    end

    assign trained      = (state == DONE);
    assign train_fail   = (state == FAIL);
    assign load         = start;
    assign choose       = (state == EDGE) && (timer == '0);
    assign loops_enable = (state == ADAPT) || (state == CHECK) || (state == DONE) || (state == FAIL);
    assign check_clear  = (state != CHECK) && (state != DONE) && (state != FAIL);
    assign check_enable = (state == CHECK) || (state == DONE) || (state == FAIL);

    // frame of the loops
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
            frame_word <= '0;
        else if (start)
            frame_word <= '0;
        else
            frame_word <= frame_word + 4'd1;
    end

    // lock detection and clean words of each bit
    logic adapting;

    assign adapting = loops_enable;

    for (genvar b = 0; b < 8; b++) begin : bit_lock
        logic [5:0]        code;
        logic [5:0]        dac;
        logic [5:0]        reference;
        logic [5:0]        dac_reference;
        logic signed [5:0] offset;
        logic signed [5:0] dac_offset;
        logic signed [5:0] low;
        logic signed [5:0] high;
        logic signed [5:0] dac_low;
        logic signed [5:0] dac_high;
        logic signed [5:0] low_next;
        logic signed [5:0] high_next;
        logic signed [5:0] dac_low_next;
        logic signed [5:0] dac_high_next;
        logic [5:0]        window;
        logic [9:0]        samples;
        logic [9:0]        samples_next;
        logic [23:0]       words;
        logic              steady;

        assign code          = phase_codes[6 * b +: 6];
        assign dac           = dac_codes[6 * b +: 6];
        assign offset        = code - reference;
        assign dac_offset    = dac - dac_reference;
        assign low_next      = (offset < low) ? offset : low;
        assign high_next     = (offset > high) ? offset : high;
        assign dac_low_next  = (dac_offset < dac_low) ? dac_offset : dac_low;
        assign dac_high_next = (dac_offset > dac_high) ? dac_offset : dac_high;

        // Both codes must stay within three neighbouring values over the window. The DAC code is held to it as well,
        // because a level still on its way leaves the phase votes cancelling and the phase code still.
        assign steady       = (high_next - low_next <= 6'sd2) && (dac_high_next - dac_low_next <= 6'sd2)
                           && dac != 6'd0 && dac != 6'd63;
        assign samples_next = (samples >= 10'(LOCK_SAMPLES)) ? samples : samples + {4'd0, ones[6 * b +: 6]};

        always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n) begin
                reference     <= '0;
                dac_reference <= '0;
                low           <= '0;
                high          <= '0;
                dac_low       <= '0;
                dac_high      <= '0;
                window        <= '0;
                samples       <= '0;
                words         <= '0;
                locked[b]     <= 1'b0;
            end else if (start) begin
                reference     <= '0;
                dac_reference <= '0;
                low           <= '0;
                high          <= '0;
                dac_low       <= '0;
                dac_high      <= '0;
                window        <= '0;
                samples       <= '0;
                words         <= '0;
                locked[b]     <= 1'b0;
            end else if (adapting && !locked[b]) begin
                words <= (words == '1) ? words : words + 24'd1;
                if (window == 6'd0 || !steady) begin
                    reference     <= code;
                    dac_reference <= dac;
                    low           <= '0;
                    high          <= '0;
                    dac_low       <= '0;
                    dac_high      <= '0;
                    window        <= 6'd1;
                    samples       <= {4'd0, ones[6 * b +: 6]};
                end else if (window == 6'(LOCK_WINDOW - 1)) begin
                    if (samples_next >= 10'(LOCK_SAMPLES))
                        locked[b] <= 1'b1;
                    window <= 6'd0;
                end else begin
                    low      <= low_next;
                    high     <= high_next;
                    dac_low  <= dac_low_next;
                    dac_high <= dac_high_next;
                    window   <= window + 6'd1;
                    samples  <= samples_next;
                end
            end
        end

        assign lock_words[24 * b +: 24] = words;

        always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                clean_words[b] <= '0;
            else if (!check_enable || word_bad[b])
                clean_words[b] <= '0;
            else if (clean_words[b] != '1)
                clean_words[b] <= clean_words[b] + 16'd1;
        end
    end

endmodule
