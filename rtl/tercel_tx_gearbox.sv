// ---------------------------------------------------------------------------
// tercel_tx_gearbox.sv : 32 bits at 500 MHz to 8 bits at 2 GHz
// ---------------------------------------------------------------------------
module tercel_tx_gearbox (
    input  logic        wclk,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [31:0] word,
    output logic [7:0]  tx_bits
);

    // word side
    logic [31:0] held_word;
    logic        word_toggle;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            held_word   <= '0;
            word_toggle <= 1'b0;
        end else begin
            held_word   <= word;
            word_toggle <= ~word_toggle;
        end
    end

    // 2 GHz side
    // The toggle is taken without a synchroniser because both clocks come from one source. The word is loaded one
    // 2 GHz cycle after the toggle is seen, so held_word has been stable for at least 0.5 ns. The load is decided
    // a cycle ahead into two registers, one for each half of the word, which are kept in every gearbox so that no
    // one flip-flop selects all 256 transmit bits.
    logic        toggle_seen;
    logic [1:0]  loading;
    logic [23:0] remaining;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            toggle_seen <= 1'b0;
        else
            toggle_seen <= word_toggle;
    end

    for (genvar half = 0; half < 2; half++) begin : load_copy
        (* keep *) always_ff @(posedge clk2g or negedge rst_n) begin
            if (!rst_n)
                loading[half] <= 1'b0;
            else
                loading[half] <= word_toggle != toggle_seen;
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            tx_bits        <= '0;
            remaining[7:0] <= '0;
        end else if (loading[0]) begin
            tx_bits        <= held_word[7:0];
            remaining[7:0] <= held_word[15:8];
        end else begin
            tx_bits        <= remaining[7:0];
            remaining[7:0] <= remaining[15:8];
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            remaining[23:8] <= '0;
        else if (loading[1])
            remaining[23:8] <= held_word[31:16];
        else
            remaining[23:8] <= {8'b0, remaining[23:16]};
    end

endmodule
