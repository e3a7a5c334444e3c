// ---------------------------------------------------------------------------
// tercel_top.sv : eight bit slices, sequencer and registers
// ---------------------------------------------------------------------------
module tercel_top (
    input  logic         wclk,
    input  logic         clk2g,
    input  logic         rst_n,
    input  logic [255:0] rx_data,
    input  logic [255:0] rx_err,
    input  logic [7:0]   rx_word_clk,
    output logic [63:0]  tx_data,
    output logic [127:0] pi_therm,
    output logic [15:0]  pi_sign,
    output logic [47:0]  dac_code,
    input  logic [5:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    output logic [31:0]  reg_rdata,
    output logic         trained,
    output logic         train_fail
);

    // control and status
    logic               start;
    logic [7:0]         slice_start;
    logic [7:0]         scan_start;
    logic [7:0]         lock_start;
    logic [13:0]        track_slope;
    logic [3:0]         settle_words;
    logic [3:0]         count_words;
    logic [3:0]         integral_shift;
    logic [7:0]         dead_band;
    logic [15:0]        word_clock_timeout;
    logic [23:0]        lock_timeout;
    logic [15:0]        check_words;
    logic [23:0]        check_timeout;
    logic [55:0]        seeds;
    logic [47:0]        start_phase;
    logic [47:0]        start_dac;
    logic [3:0]         state;
    logic [3:0]         failed_state;
    logic               choose;
    logic               placing;
    logic [1:0]         place_kind;
    logic [5:0]         scan_index;
    logic signed [3:0]  sweep_offset;
    logic               scan_count;
    logic               scan_done;
    logic               scan_first;
    logic               scan_wrap;
    logic               sweep_count;
    logic               sweep_done;
    logic               sweep_end;
    logic               search_begin;
    logic               search_count;
    logic               search_step;
    logic               level_enable;
    logic               loops_enable;
    logic               check_clear;
    logic               check_run;
    logic               check_count;
    logic [3:0]         frame_word;
    logic [7:0]         locked;
    logic [191:0]       lock_words;
    logic [7:0]         edge_falling;
    logic [7:0]         clock_seen;
    logic [7:0]         arrived;
    logic [7:0]         passed;
    logic [7:0]         track;
    logic [7:0]         loop_sign;
    logic [47:0]        centres;
    logic [47:0]        open_codes;
    logic [23:0]        open_runs;
    logic [79:0]        centre_votes;
    logic [111:0]       slopes;
    logic [47:0]        phase_codes;
    logic [47:0]        zeros;
    logic [7:0]         word_bad;
    logic [255:0]       errors;

    tercel_regs registers (
        .wclk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start, .slice_start, .scan_start, .lock_start, .track_slope, .settle_words, .count_words, .integral_shift,
        .dead_band, .word_clock_timeout,
        .lock_timeout, .check_words, .check_timeout, .seeds, .start_phase, .start_dac,
        .state, .failed_state, .trained, .train_fail, .locked, .edge_falling, .clock_seen, .phase_codes,
        .dac_codes (dac_code), .passed, .track, .loop_sign, .centres, .open_codes, .open_runs, .centre_votes,
        .slopes, .errors, .lock_words
    );

    tercel_train sequencer (
        .wclk, .rst_n, .start, .lock_start, .clock_seen, .arrived, .passed, .phase_codes, .dac_codes (dac_code), .zeros,
        .word_bad, .word_clock_timeout, .lock_timeout, .check_words, .check_timeout, .settle_words, .count_words,
        .state, .failed_state, .trained, .train_fail, .choose, .placing, .place_kind, .scan_index,
        .sweep_offset, .scan_count, .scan_done, .scan_first, .scan_wrap, .sweep_count, .sweep_done, .sweep_end,
        .search_begin, .search_count, .search_step, .level_enable, .loops_enable, .check_clear, .check_run,
        .check_count, .frame_word, .locked, .lock_words
    );

    // bit slices
    for (genvar b = 0; b < 8; b++) begin : slice
        logic [31:0]        tx_word;
        logic [31:0]        data_word;
        logic [31:0]        err_word;
        logic [6:0]         word_errors;
        logic signed [6:0]  word_votes;
        logic               update;
        logic signed [11:0] votes;
        logic [5:0]         place_code;

        // place code
        // A bit that failed its scan waits at its start code.
        always_comb begin
            if (place_kind == 2'd0)
                place_code = start_phase[6 * b +: 6] + scan_index;
            else if (!passed[b])
                place_code = start_phase[6 * b +: 6];
            else if (place_kind == 2'd2)
                place_code = centres[6 * b +: 6] + 6'(sweep_offset);
            else
                place_code = centres[6 * b +: 6];
        end

        tercel_prbs_gen generator (
            .wclk, .rst_n, .seed (seeds[7 * b +: 7]), .word (tx_word)
        );

        tercel_tx_gearbox gearbox (
            .wclk, .clk2g, .rst_n, .word (tx_word), .tx_bits (tx_data[8 * b +: 8])
        );

        tercel_rx_capture capture (
            .wclk, .rst_n,
            .rx_data (rx_data[32 * b +: 32]), .rx_err (rx_err[32 * b +: 32]), .rx_word_clk (rx_word_clk[b]),
            .clear (slice_start[b]), .choose, .data_word, .err_word,
            .edge_falling (edge_falling[b]), .clock_seen (clock_seen[b])
        );

        tercel_prbs_check error_counter (
            .wclk, .rst_n, .data_word, .clear (check_clear), .enable (check_run), .counting (check_count),
            .word_errors, .word_bad (word_bad[b]), .errors (errors[32 * b +: 32])
        );

        tercel_scan scan (
            .wclk, .rst_n, .clear (scan_start[b]), .code (place_code), .scan_count, .scan_done, .scan_first,
            .scan_wrap, .word_errors, .sweep_count, .sweep_done, .sweep_offset, .sweep_end, .word_votes, .track_slope,
            .passed (passed[b]), .centre (centres[6 * b +: 6]), .open_codes (open_codes[6 * b +: 6]), .open_runs (open_runs[3 * b +: 3]),
            .centre_votes (centre_votes[10 * b +: 10]), .slope (slopes[14 * b +: 14]), .loop_sign (loop_sign[b]),
            .track (track[b])
        );

        tercel_mm_pd detector (
            .wclk, .rst_n, .data_word, .err_word, .frame_word (frame_word[2:0]), .enable (loops_enable && track[b]),
            .loop_sign (loop_sign[b]), .centre_votes (centre_votes[10 * b +: 10]), .word_votes, .update, .votes
        );

        tercel_pi_filter filter (
            .wclk, .rst_n, .load (slice_start[b]), .start_code (start_phase[6 * b +: 6]), .placing, .place_code,
            .enable (loops_enable && track[b]), .update, .votes, .integral_shift, .dead_band,
            .code (phase_codes[6 * b +: 6]), .arrived (arrived[b]), .therm (pi_therm[16 * b +: 16]),
            .sign (pi_sign[2 * b +: 2])
        );

        tercel_dlev level (
            .wclk, .rst_n, .data_word, .err_word, .frame_word, .load (slice_start[b]),
            .start_code (start_dac[6 * b +: 6]),
            .search_begin (search_begin && passed[b]), .search_count, .search_step (search_step && passed[b]),
            .enable (level_enable && passed[b]), .code (dac_code[6 * b +: 6]), .zeros (zeros[6 * b +: 6])
        );
    end

endmodule
