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
    output logic               climb,
    output logic signed [7:0]  lock_bias,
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
    input  logic [2:0]         state,
    input  logic [2:0]         failed_state,
    input  logic               trained,
    input  logic               train_fail,
    input  logic [7:0]         locked,
    input  logic [7:0]         edge_falling,
    input  logic [7:0]         clock_seen,
    input  logic [47:0]        phase_codes,
    input  logic [47:0]        dac_codes,
    input  logic [255:0]       errors,
    input  logic [191:0]       lock_words
);

    localparam logic [5:0] CONTROL            = 6'h00;
    localparam logic [5:0] STATUS             = 6'h01;
    localparam logic [5:0] DETECTOR           = 6'h02;
    localparam logic [5:0] LOOP               = 6'h03;
    localparam logic [5:0] WORD_CLOCK_TIMEOUT = 6'h04;
    localparam logic [5:0] LOCK_TIMEOUT       = 6'h05;
    localparam logic [5:0] CHECK_WORDS        = 6'h06;
    localparam logic [5:0] CHECK_TIMEOUT      = 6'h07;
    localparam logic [5:0] TX_SEED_LOW        = 6'h08;
    localparam logic [5:0] TX_SEED_HIGH       = 6'h09;
    localparam logic [2:0] START_BASE         = 3'b010;
    localparam logic [2:0] CODES_BASE         = 3'b011;
    localparam logic [2:0] ERRORS_BASE        = 3'b100;
    localparam logic [2:0] LOCK_WORDS_BASE    = 3'b101;

    localparam logic [55:0] SEED_RESET = {7'h71, 7'h2D, 7'h4C, 7'h66, 7'h1B, 7'h5A, 7'h35, 7'h7F};

    logic [2:0] bit_index;
    logic [2:0] group;

    assign bit_index = reg_addr[2:0];
    assign group     = reg_addr[5:3];

    // writes
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            start              <= 1'b0;
            climb              <= 1'b1;
            lock_bias          <= '0;
            integral_shift     <= 4'd6;
            dead_band          <= '0;
            word_clock_timeout <= 16'd256;
            lock_timeout       <= 24'd16384;
            check_words        <= 16'd256;
            check_timeout      <= 24'd4096;
            seeds              <= SEED_RESET;
            start_phase        <= '0;
            start_dac          <= {8{6'd31}};
        end else begin
            start <= reg_we && reg_addr == CONTROL && reg_wdata[0];
            if (reg_we) begin
                case (reg_addr)
                    DETECTOR: begin
                        climb     <= reg_wdata[0];
                        lock_bias <= reg_wdata[15:8];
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
            STATUS:             read_value = {edge_falling, locked, 5'd0, failed_state, 2'd0, train_fail, trained,
                                              1'b0, state};
            DETECTOR:           read_value = {16'd0, lock_bias, 7'd0, climb};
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
                        read_value = {13'd0, clock_seen[bit_index], edge_falling[bit_index], locked[bit_index],
                                      2'd0, dac_codes[6 * bit_index +: 6], 2'd0, phase_codes[6 * bit_index +: 6]};
                    ERRORS_BASE:
                        read_value = errors[32 * bit_index +: 32];
                    LOCK_WORDS_BASE:
                        read_value = {8'd0, lock_words[24 * bit_index +: 24]};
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
