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
    logic               climb;
    logic signed [7:0]  lock_bias;
    logic [3:0]         integral_shift;
    logic [7:0]         dead_band;
    logic [15:0]        word_clock_timeout;
    logic [23:0]        lock_timeout;
    logic [15:0]        check_words;
    logic [23:0]        check_timeout;
    logic [55:0]        seeds;
    logic [47:0]        start_phase;
    logic [47:0]        start_dac;
    logic [2:0]         state;
    logic [2:0]         failed_state;
    logic               load;
    logic               choose;
    logic               loops_enable;
    logic               check_clear;
    logic               check_enable;
    logic [3:0]         frame_word;
    logic [7:0]         locked;
    logic [191:0]       lock_words;
    logic [7:0]         edge_falling;
    logic [7:0]         clock_seen;
    logic [47:0]        phase_codes;
    logic [47:0]        ones;
    logic [7:0]         word_bad;
    logic [255:0]       errors;
    logic [8:0]         dac_sum;

    always_comb begin
        dac_sum = '0;
        for (int b = 0; b < 8; b++)
            dac_sum = dac_sum + 9'(dac_code[6 * b +: 6]);
    end

    tercel_regs registers (
        .wclk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start, .climb, .lock_bias, .integral_shift, .dead_band, .word_clock_timeout, .lock_timeout, .check_words,
        .check_timeout, .seeds, .start_phase, .start_dac,
        .state, .failed_state, .trained, .train_fail, .locked, .edge_falling, .clock_seen, .phase_codes,
        .dac_codes (dac_code), .errors, .lock_words
    );

    tercel_train sequencer (
        .wclk, .rst_n, .start, .clock_seen, .phase_codes, .dac_codes (dac_code), .ones, .word_bad,
        .word_clock_timeout, .lock_timeout, .check_words, .check_timeout,
        .state, .failed_state, .trained, .train_fail, .load, .choose, .loops_enable, .check_clear, .check_enable,
        .frame_word, .locked, .lock_words
    );

    // bit slices
    for (genvar b = 0; b < 8; b++) begin : slice
        logic [31:0]        tx_word;
        logic [31:0]        data_word;
        logic [31:0]        err_word;
        logic               probe;
        logic               update;
        logic               sparse;
        logic signed [11:0] votes;
        logic [5:0]         dac_floor;
        logic               at_floor;

        // DAC floor
        // The floor is the other seven bits' codes summed and divided by 16, rounded up, so it lies near half
        // their mean and above the level that a bit sees on the symbol crossing.
        always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                dac_floor <= '0;
            else
                dac_floor <= 6'((dac_sum - 9'(dac_code[6 * b +: 6]) + 9'd15) >> 4);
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
            .clear (load), .choose, .data_word, .err_word,
            .edge_falling (edge_falling[b]), .clock_seen (clock_seen[b])
        );

        tercel_mm_pd detector (
            .wclk, .rst_n, .data_word, .err_word, .frame_word, .enable (loops_enable), .climb, .lock_bias,
            .at_floor, .probe, .update, .votes, .sparse, .ones (ones[6 * b +: 6])
        );

        tercel_pi_filter filter (
            .wclk, .rst_n, .load, .start_code (start_phase[6 * b +: 6]), .enable (loops_enable), .update, .votes, .sparse,
            .climb,
            .integral_shift, .dead_band, .probe,
            .code (phase_codes[6 * b +: 6]), .therm (pi_therm[16 * b +: 16]), .sign (pi_sign[2 * b +: 2])
        );

        tercel_dlev level (
            .wclk, .rst_n, .data_word, .err_word, .frame_word, .load, .start_code (start_dac[6 * b +: 6]),
            .enable (loops_enable), .floor (dac_floor), .code (dac_code[6 * b +: 6]), .at_floor
        );

        tercel_prbs_check error_counter (
            .wclk, .rst_n, .data_word, .clear (check_clear), .enable (check_enable),
            .word_bad (word_bad[b]), .errors (errors[32 * b +: 32])
        );
    end

endmodule
