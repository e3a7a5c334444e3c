// ---------------------------------------------------------------------------
// tercel_train.sv : training sequencer and lock detection
// ---------------------------------------------------------------------------
module tercel_train (
    input  logic         wclk,
    input  logic         rst_n,
    input  logic         start,
    input  logic [7:0]   lock_start,
    input  logic [7:0]   clock_seen,
    input  logic [7:0]   arrived,
    input  logic [7:0]   passed,
    input  logic [47:0]  phase_codes,
    input  logic [47:0]  dac_codes,
    input  logic [47:0]  zeros,
    input  logic [7:0]   word_bad,
    input  logic [15:0]  word_clock_timeout,
    input  logic [23:0]  lock_timeout,
    input  logic [15:0]  check_words,
    input  logic [23:0]  check_timeout,
    input  logic [3:0]   settle_words,
    input  logic [3:0]   count_words,
    output logic [3:0]   state,
    output logic [3:0]   failed_state,
    output logic         trained,
    output logic         train_fail,
    output logic         choose,
    output logic         placing,
    output logic [1:0]   place_kind,
    output logic [5:0]   scan_index,
    output logic signed [3:0] sweep_offset,
    output logic         scan_count,
    output logic         scan_done,
    output logic         scan_first,
    output logic         scan_wrap,
    output logic         sweep_count,
    output logic         sweep_done,
    output logic         sweep_end,
    output logic         search_begin,
    output logic         search_count,
    output logic         search_step,
    output logic         level_enable,
    output logic         loops_enable,
    output logic         check_clear,
    output logic         check_run,
    output logic         check_count,
    output logic [3:0]   frame_word,
    output logic [7:0]   locked,
    output logic [191:0] lock_words
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] EDGE   = 4'd2;
    localparam logic [3:0] SCAN   = 4'd3;
    localparam logic [3:0] CENTRE = 4'd4;
    localparam logic [3:0] LEVEL  = 4'd5;
    localparam logic [3:0] SWEEP  = 4'd6;
    localparam logic [3:0] TRACK  = 4'd7;
    localparam logic [3:0] CHECK  = 4'd8;
    localparam logic [3:0] DONE   = 4'd9;
    localparam logic [3:0] FAIL   = 4'd10;

    // place codes of the filter while placing
    localparam logic [1:0] PLACE_SCAN   = 2'd0;
    localparam logic [1:0] PLACE_CENTRE = 2'd1;
    localparam logic [1:0] PLACE_SWEEP  = 2'd2;

    localparam int EDGE_WORDS   = 5;
    localparam int SEARCH_WORDS = 4;
    localparam int SEARCH_STEPS = 6;
    localparam int LEVEL_WORDS  = 32;
    localparam int SWEEP_WORDS  = 8;
    localparam int LOCK_WINDOW  = 64;
    localparam int LOCK_SAMPLES = 256;

    // dwell at one code
    // Every placing step waits until each bit's lines have reached its code, then settle_words words for the slicer
    // clock and the receive pipeline, then counts over a window of words, then ends with a one-cycle done.
    logic        walking;
    logic [4:0]  dwell;
    logic [4:0]  window_words;
    logic [4:0]  window_end;
    logic        counting;
    logic        window_done;
    logic        all_arrived;
    logic [5:0]  step;

    assign all_arrived  = &arrived;
    assign window_words = (state == SCAN) ? {1'b0, count_words} : (state == SWEEP) ? 5'(SWEEP_WORDS)
                        : 5'(SEARCH_WORDS);
    assign window_end   = {1'b0, settle_words} + window_words;
    assign counting     = !walking && dwell >= {1'b0, settle_words} && dwell < window_end;
    assign window_done  = !walking && dwell == window_end;

    // sequencer
    logic [23:0] timer;
    logic [15:0] clean_words [8];
    logic        all_clean;
    logic        all_locked;
    logic        placed;

    always_comb begin
        all_clean = 1'b1;
        for (int b = 0; b < 8; b++)
            if (passed[b] && clean_words[b] < check_words)
                all_clean = 1'b0;
    end

    assign all_locked = &(locked | ~passed);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            failed_state <= IDLE;
            timer        <= '0;
            walking      <= 1'b0;
            dwell        <= '0;
            step         <= '0;
            placed       <= 1'b0;
        end else if (start) begin
            state        <= SETTLE;
            failed_state <= IDLE;
            timer        <= '0;
            walking      <= 1'b0;
            dwell        <= '0;
            step         <= '0;
            placed       <= 1'b0;
        end else begin
            timer <= (timer == '1) ? timer : timer + 24'd1;
            if (walking) begin
                if (all_arrived) begin
                    walking <= 1'b0;
                    dwell   <= '0;
                end
            end else if (dwell != 5'h1F) begin
                dwell <= dwell + 5'd1;
            end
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
                        state   <= SCAN;
                        step    <= '0;
                        walking <= 1'b1;
                    end
                SCAN:
                    if (window_done) begin
                        walking <= 1'b1;
                        step    <= step + 6'd1;
                        if (step == 6'd63)
                            state <= CENTRE;
                    end
                CENTRE:
                    // The scan's results are complete only after the wrap strobe of the first cycle here, so the
                    // walk to the centre is armed again after it.
                    if (scan_wrap) begin
                        walking <= 1'b1;
                    end else if (passed == '0) begin
                        state        <= FAIL;
                        failed_state <= SCAN;
                    end else if (!walking) begin
                        state   <= LEVEL;
                        step    <= '0;
                        dwell   <= '0;
                    end
                LEVEL:
                    if (step < 6'(SEARCH_STEPS)) begin
                        if (window_done) begin
                            step  <= step + 6'd1;
                            dwell <= '0;
                        end
                    end else if (timer >= 24'(LEVEL_WORDS)) begin
                        state   <= SWEEP;
                        step    <= '0;
                        walking <= 1'b1;
                    end
                SWEEP:
                    if (step == 6'd9) begin
                        if (!walking) begin
                            state  <= TRACK;
                            timer  <= '0;
                            placed <= 1'b1;
                        end
                    end else if (window_done) begin
                        walking <= 1'b1;
                        step    <= step + 6'd1;
                    end
                TRACK:
                    if (all_locked) begin
                        state <= CHECK;
                        timer <= '0;
                    end else if (timer >= lock_timeout) begin
                        state        <= FAIL;
                        failed_state <= TRACK;
                    end
                CHECK:
                    if (all_clean && timer != '0) begin
                        // a bit that failed its scan has stayed out of lock and check, and fails the training here
                        if (&passed) begin
                            state <= DONE;
                        end else begin
                            state        <= FAIL;
                            failed_state <= SCAN;
                        end
                    end else if (timer >= check_timeout) begin
                        state        <= FAIL;
                        failed_state <= CHECK;
                    end
                default: ;
            endcase
            // the level's time after the search counts from the search's last step
            if (state == LEVEL && step == 6'(SEARCH_STEPS - 1) && window_done)
                timer <= '0;
        end
    end

    // strobes of the scan, the level search and the sweep
    logic scan_wrap_pending;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
            scan_wrap_pending <= 1'b0;
        else
            scan_wrap_pending <= !start && state == SCAN && window_done && step == 6'd63;
    end

    assign scan_index   = step;
    assign sweep_offset = (step >= 6'd9) ? 4'sd0 : 4'(step) - 4'sd4;
    assign scan_count   = (state == SCAN) && counting;
    assign scan_done    = (state == SCAN) && window_done;
    assign scan_first   = scan_done && step == 6'd0;
    assign scan_wrap    = scan_wrap_pending;
    assign sweep_count  = (state == SWEEP) && step < 6'd9 && counting;
    assign sweep_done   = (state == SWEEP) && step < 6'd9 && window_done;
    assign sweep_end    = sweep_done && step == 6'd8;
    assign search_begin = (state == CENTRE) && !walking && !scan_wrap && passed != '0 && failed_state == IDLE;
    assign search_count = (state == LEVEL) && step < 6'(SEARCH_STEPS) && counting;
    assign search_step  = (state == LEVEL) && step < 6'(SEARCH_STEPS) && window_done;
    assign level_enable = (state == LEVEL && step >= 6'(SEARCH_STEPS)) || loops_enable;

    assign placing    = (state == SCAN) || (state == CENTRE) || (state == LEVEL) || (state == SWEEP);
    assign place_kind = (state == SCAN) ? PLACE_SCAN : (state == SWEEP && step < 6'd9) ? PLACE_SWEEP : PLACE_CENTRE;

    assign trained      = (state == DONE);
    assign train_fail   = (state == FAIL);
    assign choose       = (state == EDGE) && (timer == '0);
    assign loops_enable = placed && state >= TRACK;
    assign check_run    = (state == SCAN) || (state == CHECK) || (state == DONE) || (state == FAIL);
    assign check_clear  = !check_run;
    assign check_count  = (state == CHECK) || (state == DONE) || (state == FAIL);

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
    logic tracking;
    logic training;

    assign tracking = loops_enable;
    assign training = state != IDLE && state != DONE && state != FAIL;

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
        logic [11:0]       words;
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
        assign samples_next = (samples >= 10'(LOCK_SAMPLES)) ? samples : samples + {4'd0, zeros[6 * b +: 6]};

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
                locked[b]     <= 1'b0;
            end else if (lock_start[b]) begin
                reference     <= '0;
                dac_reference <= '0;
                low           <= '0;
                high          <= '0;
                dac_low       <= '0;
                dac_high      <= '0;
                window        <= '0;
                samples       <= '0;
                locked[b]     <= 1'b0;
            end else if (state == TRACK && locked[b] && (dac == 6'd0 || dac == 6'd63)) begin
                // a DAC code pinned after lock takes the lock back, because a pinned code is never a lock
                locked[b] <= 1'b0;
                window    <= '0;
            end else if (tracking && passed[b] && !locked[b]) begin
                if (window == 6'd0 || !steady) begin
                    reference     <= code;
                    dac_reference <= dac;
                    low           <= '0;
                    high          <= '0;
                    dac_low       <= '0;
                    dac_high      <= '0;
                    window        <= 6'd1;
                    samples       <= {4'd0, zeros[6 * b +: 6]};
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

        // words from the start to lock, counting on while unlocked
        always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                words <= '0;
            else if (lock_start[b])
                words <= '0;
            else if (training && !locked[b] && words != '1)
                words <= words + 12'd1;
        end

        assign lock_words[24 * b +: 24] = {12'd0, words};

        always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                clean_words[b] <= '0;
            else if (!check_count || word_bad[b])
                clean_words[b] <= '0;
            else if (clean_words[b] != '1)
                clean_words[b] <= clean_words[b] + 16'd1;
        end
    end

endmodule
