// ---------------------------------------------------------------------------
// tercel_prbs_gen.sv : PRBS7 words for one transmit bit
// ---------------------------------------------------------------------------
module tercel_prbs_gen (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [6:0]  seed,
    output logic [31:0] word
);

    // last seven bits sent, oldest in bit 0
    logic [6:0]  history;
    logic        running;
    logic [38:0] stream;
    logic [31:0] next_word;

    // the first word after reset starts from the seed
    always_comb begin
        stream = '0;
        if (!running) begin
            for (int i = 0; i < 7; i++)
                stream[7 + i] = seed[6 - i];
            for (int n = 14; n < 39; n++)
                stream[n] = stream[n - 7] ^ stream[n - 6];
        end else begin
            stream[6:0] = history;
            for (int n = 7; n < 39; n++)
                stream[n] = stream[n - 7] ^ stream[n - 6];
        end
        next_word = stream[38:7];
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            running <= 1'b0;
            word    <= '0;
        end else begin
            history <= next_word[31:25];
            running <= 1'b1;
            word    <= next_word;
        end
    end

endmodule
