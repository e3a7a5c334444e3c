// ---------------------------------------------------------------------------
// tercel_regs.sv : control and status registers
// ---------------------------------------------------------------------------
module tercel_regs (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic [5:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    input  logic               reg_we,
    output logic [31:0]        reg_rdata,

    // control
    output logic               start,
    output logic [7:0]         slice_start,
    output logic [7:0]         scan_start,
    output logic [7:0]         lock_start,
    output logic [13:0]        track_slope,
    output logic [3:0]         settle_words,
    output logic [3:0]         count_words,
    output logic [3:0]         integral_shift,
    output logic [7:0]         dead_band,
    output logic [15:0]        word_clock_timeout,
    output logic [23:0]        lock_timeout,
    output logic [15:0]        check_words,
    output logic [23:0]        check_timeout,
    output logic [55:0]        seeds,
    output logic [47:0]        start_phase,
    output logic [47:0]        start_dac,

    // status
    input  logic [3:0]         state,
    input  logic [3:0]         failed_state,
    input  logic               trained,
    input  logic               train_fail,
    input  logic [7:0]         locked,
    input  logic [7:0]         edge_falling,
    input  logic [7:0]         clock_seen,
    input  logic [47:0]        phase_codes,
    input  logic [47:0]        dac_codes,
    input  logic [7:0]         passed,
    input  logic [7:0]         track,
    input  logic [7:0]         loop_sign,
    input  logic [47:0]        centres,
    input  logic [47:0]        open_codes,
    input  logic [23:0]        open_runs,
    input  logic [79:0]        centre_votes,
    input  logic [111:0]       slopes,
    input  logic [255:0]       errors,
    input  logic [191:0]       lock_words
);

    localparam logic [5:0] CONTROL            = 6'h00;
    localparam logic [5:0] STATUS             = 6'h01;
    localparam logic [5:0] TRACK              = 6'h02;
    localparam logic [5:0] LOOP               = 6'h03;
    localparam logic [5:0] WORD_CLOCK_TIMEOUT = 6'h04;
    localparam logic [5:0] LOCK_TIMEOUT       = 6'h05;
    localparam logic [5:0] CHECK_WORDS        = 6'h06;
    localparam logic [5:0] CHECK_TIMEOUT      = 6'h07;
    localparam logic [5:0] TX_SEED_LOW        = 6'h08;
    localparam logic [5:0] TX_SEED_HIGH       = 6'h09;
    localparam logic [5:0] SCAN               = 6'h0A;
    localparam logic [2:0] START_BASE         = 3'b010;
    localparam logic [2:0] CODES_BASE         = 3'b011;
    localparam logic [2:0] ERRORS_BASE        = 3'b100;
    localparam logic [2:0] LOCK_WORDS_BASE    = 3'b101;
    localparam logic [2:0] SCAN_BASE          = 3'b110;
    localparam logic [2:0] SWEEP_BASE         = 3'b111;

    // least slope sum for tracking, in votes times codes over the sweep's 9 codes
    localparam logic [13:0] TRACK_SLOPE_RESET = 14'd900;

    localparam logic [55:0] SEED_RESET = {7'h71, 7'h2D, 7'h4C, 7'h66, 7'h1B, 7'h5A, 7'h35, 7'h7F};

    logic [2:0] bit_index;
    logic [2:0] group;

    assign bit_index = reg_addr[2:0];
    assign group     = reg_addr[5:3];

    // start pulse and its copies
    // Each bit slice, its scan and its lock detector take their own copy of the start register, because one
    // flip-flop cannot drive the clears of every slice within a word. The copies are kept, since synthesis would
    // otherwise merge the identical registers back into one.
    logic start_write;

    assign start_write = reg_we && reg_addr == CONTROL && reg_wdata[0];

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
            start <= 1'b0;
        else
            start <= start_write;
    end

    for (genvar b = 0; b < 8; b++) begin : start_copy
        (* keep *) always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                slice_start[b] <= 1'b0;
            else
                slice_start[b] <= start_write;
        end

        (* keep *) always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                scan_start[b] <= 1'b0;
            else
                scan_start[b] <= start_write;
        end

        (* keep *) always_ff @(posedge wclk or negedge rst_n) begin
            if (!rst_n)
                lock_start[b] <= 1'b0;
            else
                lock_start[b] <= start_write;
        end
    end

    // writes
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            track_slope        <= TRACK_SLOPE_RESET;
            settle_words       <= 4'd4;
            count_words        <= 4'd8;
            integral_shift     <= 4'd10;
            dead_band          <= 8'd8;
            word_clock_timeout <= 16'd256;
            lock_timeout       <= 24'd16384;
            check_words        <= 16'd256;
            check_timeout      <= 24'd4096;
            seeds              <= SEED_RESET;
            start_phase        <= '0;
            start_dac          <= {8{6'd31}};
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    TRACK: track_slope <= reg_wdata[13:0];
                    SCAN: begin
                        settle_words <= reg_wdata[3:0];
                        count_words  <= (reg_wdata[11:8] == 4'd0) ? 4'd1 : reg_wdata[11:8];
                    end
                    LOOP: begin
                        integral_shift <= reg_wdata[3:0];
                        dead_band      <= reg_wdata[15:8];
                    end
                    WORD_CLOCK_TIMEOUT: word_clock_timeout <= reg_wdata[15:0];
                    LOCK_TIMEOUT:       lock_timeout       <= reg_wdata[23:0];
                    CHECK_WORDS:        check_words        <= reg_wdata[15:0];
                    CHECK_TIMEOUT:      check_timeout      <= reg_wdata[23:0];
                    TX_SEED_LOW:
                        for (int b = 0; b < 4; b++)
                            seeds[7 * b +: 7] <= reg_wdata[8 * b +: 7];
                    TX_SEED_HIGH:
                        for (int b = 0; b < 4; b++)
                            seeds[7 * (b + 4) +: 7] <= reg_wdata[8 * b +: 7];
                    default:
                        if (group == START_BASE) begin
                            start_phase[6 * bit_index +: 6] <= reg_wdata[5:0];
                            start_dac[6 * bit_index +: 6]   <= reg_wdata[13:8];
                        end
                endcase
            end
        end
    end

    // reads
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            STATUS:             read_value = {edge_falling, locked, 4'd0, failed_state, 2'd0, train_fail, trained,
                                              state};
            TRACK:              read_value = {18'd0, track_slope};
            SCAN:               read_value = {20'd0, count_words, 4'd0, settle_words};
            LOOP:               read_value = {16'd0, dead_band, 4'd0, integral_shift};
            WORD_CLOCK_TIMEOUT: read_value = {16'd0, word_clock_timeout};
            LOCK_TIMEOUT:       read_value = {8'd0, lock_timeout};
            CHECK_WORDS:        read_value = {16'd0, check_words};
            CHECK_TIMEOUT:      read_value = {8'd0, check_timeout};
            TX_SEED_LOW:
                for (int b = 0; b < 4; b++)
                    read_value[8 * b +: 8] = {1'b0, seeds[7 * b +: 7]};
            TX_SEED_HIGH:
                for (int b = 0; b < 4; b++)
                    read_value[8 * b +: 8] = {1'b0, seeds[7 * (b + 4) +: 7]};
            default:
                case (group)
                    START_BASE:
                        read_value = {18'd0, start_dac[6 * bit_index +: 6], 2'd0, start_phase[6 * bit_index +: 6]};
                    CODES_BASE:
                        read_value = {10'd0, loop_sign[bit_index], track[bit_index], passed[bit_index],
                                      clock_seen[bit_index], edge_falling[bit_index], locked[bit_index],
                                      2'd0, dac_codes[6 * bit_index +: 6], 2'd0, phase_codes[6 * bit_index +: 6]};
                    ERRORS_BASE:
                        read_value = errors[32 * bit_index +: 32];
                    LOCK_WORDS_BASE:
                        read_value = {8'd0, lock_words[24 * bit_index +: 24]};
                    SCAN_BASE:
                        read_value = {13'd0, open_runs[3 * bit_index +: 3], 2'd0, open_codes[6 * bit_index +: 6],
                                      2'd0, centres[6 * bit_index +: 6]};
                    SWEEP_BASE:
                        read_value = {{2{slopes[14 * bit_index + 13]}}, slopes[14 * bit_index +: 14],
                                      {6{centre_votes[10 * bit_index + 9]}}, centre_votes[10 * bit_index +: 10]};
                    default: ;
                endcase
        endcase
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
