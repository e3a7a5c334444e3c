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
    // 2 GHz cycle after the toggle is seen, so held_word has been stable for at least 0.5 ns.
    logic        toggle_seen;
    logic        toggle_last;
    logic [23:0] remaining;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            toggle_last <= 1'b0;
            remaining   <= '0;
            tx_bits     <= '0;
        end else begin
            toggle_seen <= word_toggle;
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last) begin
                tx_bits   <= held_word[7:0];
                remaining <= held_word[31:8];
            end else begin
                tx_bits   <= remaining[7:0];
                remaining <= {8'b0, remaining[23:8]};
            end
        end
    end

endmodule
