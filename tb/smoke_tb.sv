// ---------------------------------------------------------------------------
// smoke_tb.sv : training on a toy channel, lines and PRBS checked
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module smoke_tb;

    localparam int WORD_PS   = 2000;
    localparam int MAX_WORDS = 4000;

    logic         wclk = 1'b0;
    logic         clk2g = 1'b0;
    logic         rst_n = 1'b0;
    logic [255:0] rx_data = '0;
    logic [255:0] rx_err = '0;
    logic [7:0]   rx_word_clk = '0;
    logic [63:0]  tx_data;
    logic [127:0] pi_therm;
    logic [15:0]  pi_sign;
    logic [47:0]  dac_code;
    logic [5:0]   reg_addr = '0;
    logic [31:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic [31:0]  reg_rdata;
    logic         trained;
    logic         train_fail;

    tercel_top dut (.*);

    always #(WORD_PS / 2) wclk = ~wclk;
    always #(WORD_PS / 8) clk2g = ~clk2g;

    // ---------------------------------------------------------------------------
    // Toy channel
    // ---------------------------------------------------------------------------
    // The 64 codes span two UIs, so the eye repeats every 32 codes. The level of a zero peaks at code 20 + b (or
    // +peak=N plus b) and 32 codes later, and falls one DAC step a code. Further than 10 codes from a peak the eye is
    // shut and every decision is random. The previous and next bits add ISI that tilts towards the previous one on
    // the early side, and a random step of noise is added. The error slicer sits at the -1 level and reads 1 for
    // every one, as on the lane.
    function automatic int phase_code(input logic [15:0] therm, input logic [1:0] sign);
        int count;
        count = $countones(therm);
        case (sign)
            2'b11:   return count;
            2'b10:   return 32 - count;
            2'b00:   return 32 + count;
            default: return (64 - count) % 64;
        endcase
    endfunction

    function automatic int level_of(input int code, input int peak);
        int distance;
        distance = (code - peak + 64) % 32;
        if (distance > 16)
            distance = 32 - distance;
        return 40 - distance;
    endfunction

    int         noise_seed = 1;
    int         peak_code = 20;
    logic [7:0] stuck_low = '0;
    logic [6:0] history [8];
    logic       last_bit [8];
    int         seed_of [8] = '{7'h7F, 7'h35, 7'h5A, 7'h1B, 7'h66, 7'h4C, 7'h2D, 7'h71};

    task automatic next_word(input int b);
        logic [38:0] stream;
        int          code;
        int          level;
        int          sample;
        int          tilt;
        logic [39:0] bits;
        stream[6:0] = history[b];
        for (int n = 7; n < 39; n++)
            stream[n] = stream[n - 7] ^ stream[n - 6];
        history[b] = stream[38:32];
        code  = phase_code(pi_therm[16 * b +: 16], pi_sign[2 * b +: 2]);
        level = level_of(code, (peak_code + b) % 64);
        tilt  = (peak_code + b - code + 80) % 32 - 16;
        tilt  = tilt > 2 ? 2 : (tilt < -2 ? -2 : tilt);
        bits  = {1'b0, stream[38:7], last_bit[b], 6'd0};
        for (int k = 0; k < 32; k++) begin
            sample = level + (bits[k + 6] ? -tilt : tilt) + (bits[k + 8] ? tilt : -tilt) + ($urandom(noise_seed) % 3) - 1;
            rx_data[32 * b + k] = (level < 30 ? 1'($urandom(noise_seed) % 2) : stream[k + 7]) && !stuck_low[b];
            rx_err[32 * b + k]  = rx_data[32 * b + k] || sample < int'(dac_code[6 * b +: 6]);
        end
        last_bit[b] = stream[38];
    endtask

    // words of bit b change 250 ps apart, and each word clock rises 0.5 ns after its word changes
    for (genvar b = 0; b < 8; b++) begin : lane
        initial begin
            #(100 + 250 * b);
            forever begin
                next_word(b);
                #(WORD_PS / 4) rx_word_clk[b] = 1'b1;
                #(WORD_PS / 2) rx_word_clk[b] = 1'b0;
                #(WORD_PS / 4);
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Line writes
    // ---------------------------------------------------------------------------
    int          line_faults = 0;
    int          line_writes = 0;
    logic [17:0] previous_lines [8];
    logic [17:0] present_lines;
    logic [17:0] changed_lines;

    always @(posedge wclk) begin
        #1;
        for (int b = 0; b < 8; b++) begin
            present_lines     = {pi_sign[2 * b +: 2], pi_therm[16 * b +: 16]};
            changed_lines = present_lines ^ previous_lines[b];
            if (rst_n && changed_lines != '0) begin
                line_writes++;
                if ($countones(changed_lines) != 1)
                    line_faults++;
                if (changed_lines[16] && !(&present_lines[15:0]))
                    line_faults++;
                if (changed_lines[17] && (|present_lines[15:0]))
                    line_faults++;
            end
            previous_lines[b] = present_lines;
        end
    end

    // ---------------------------------------------------------------------------
    // Transmit stream of bit 0
    // ---------------------------------------------------------------------------
    logic [6:0] tx_history;
    int         tx_bits = 0;
    int         tx_errors = 0;
    logic       tx_started = 1'b0;

    always @(posedge clk2g) begin
        #1;
        if (!tx_started && tx_data[7:0] != 8'h00) begin
            tx_started = 1'b1;
            tx_history = tx_data[6:0];
            tx_bits    = 8;
            if (tx_data[7] != (tx_data[0] ^ tx_data[1]))
                tx_errors++;
            tx_history = {tx_data[7], tx_data[6:1]};
        end else if (tx_started) begin
            for (int j = 0; j < 8; j++) begin
                if (tx_data[j] != (tx_history[0] ^ tx_history[1]))
                    tx_errors++;
                tx_history = {tx_data[j], tx_history[6:1]};
                tx_bits++;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    task automatic write_register(input logic [5:0] address, input logic [31:0] value);
        @(negedge wclk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [31:0] value);
        @(negedge wclk);
        reg_addr = address;
        @(negedge wclk);
        value = reg_rdata;
    endtask

    initial begin
        logic [31:0] value;
        int          words;
        int          bit_errors;
        int          start_dac;
        int          failed_state;
        int          stuck_lock_words;
        logic [7:0]  dead_locked;
        logic        dead_start;
        void'($value$plusargs("peak=%d", peak_code));
        for (int b = 0; b < 8; b++) begin
            history[b]  = '0;
            last_bit[b] = 1'b0;
            for (int i = 0; i < 7; i++)
                history[b][i] = seed_of[b][6 - i];
        end

        repeat (4) @(posedge wclk);
        rst_n = 1'b1;
        write_register(6'h06, 32'd64);

        // with +dead, bit 5 reads low from the start, fails its scan, and fails the training after the others lock
        dead_start = $test$plusargs("dead");
        if (dead_start) begin
            stuck_low[5] = 1'b1;
        end
        if ($value$plusargs("dac=%d", start_dac))
            for (int b = 0; b < 8; b++)
                write_register(6'h10 + 6'(b), {18'd0, 6'(start_dac), 8'd0});
        write_register(6'h00, 32'd1);

        words = 0;
        while (!trained && !train_fail && words < MAX_WORDS) begin
            @(posedge wclk);
            words++;
        end
        repeat (16) @(posedge wclk);

        $display("words = %0d", words);
        $display("trained = %0d", trained);
        $display("train_fail = %0d", train_fail);
        bit_errors = 0;
        read_register(6'h01, value);
        $display("status = 0x%08x", value);
        failed_state = value[11:8];
        dead_locked  = value[23:16];
        for (int b = 0; b < 8; b++) begin
            read_register(6'h18 + 6'(b), value);
            $display("bit%0d_phase_code = %0d", b, value[5:0]);
            $display("bit%0d_dac_code = %0d", b, value[13:8]);
            read_register(6'h20 + 6'(b), value);
            $display("bit%0d_errors = %0d", b, value);
            if (!stuck_low[b])
                bit_errors += value;
            read_register(6'h28 + 6'(b), value);
            $display("bit%0d_lock_words = %0d", b, value);
            if (stuck_low[b])
                stuck_lock_words = value;
        end

        if (dead_start) begin
            $display("dead_bit_lock_words = %0d", stuck_lock_words);
            $display("locked = 0x%02x", dead_locked);
            if (trained || !train_fail || failed_state != 3 || dead_locked != 8'hDF || line_faults != 0)
                $fatal(1, "dead bit was not flagged");
            $finish;
        end

        // bit 3 held low after training must count errors
        stuck_low[3] = 1'b1;
        repeat (16) @(posedge wclk);
        read_register(6'h23, value);
        $display("stuck_bit_errors = %0d", value);
        if (value == 0)
            bit_errors = -1;

        $display("line_writes = %0d", line_writes);
        $display("line_faults = %0d", line_faults);
        $display("tx_bits = %0d", tx_bits);
        $display("tx_errors = %0d", tx_errors);
        if (!trained || bit_errors != 0 || line_faults != 0 || tx_errors != 0 || tx_bits == 0)
            $fatal(1, "smoke test failed");
        $finish;
    end

endmodule
