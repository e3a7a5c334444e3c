// ---------------------------------------------------------------------------
// tercel_rx_capture.sv : wclk edge choice for one bit's words
// ---------------------------------------------------------------------------
module tercel_rx_capture (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [31:0] rx_data,
    input  logic [31:0] rx_err,
    input  logic        rx_word_clk,
    input  logic        clear,
    input  logic        choose,
    output logic [31:0] data_word,
    output logic [31:0] err_word,
    output logic        edge_falling,
    output logic        clock_seen
);

    // word clock synchroniser
    logic word_clk_meta;
    logic word_clk_sync;
    logic seen_high;
    logic seen_low;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            word_clk_meta <= 1'b0;
            word_clk_sync <= 1'b0;
        end else begin
            word_clk_meta <= rx_word_clk;
            word_clk_sync <= word_clk_meta;
        end
    end

    // toggle detection and edge choice
    // A high sample means the wclk rise falls within the middle half of the word, so the rise is kept. A low sample
    // puts the rise near a word change, and the fall one nanosecond later is in the middle half instead.
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            seen_high    <= 1'b0;
            seen_low     <= 1'b0;
            edge_falling <= 1'b0;
        end else begin
            if (clear) begin
                seen_high <= 1'b0;
                seen_low  <= 1'b0;
            end else begin
                seen_high <= seen_high | word_clk_sync;
                seen_low  <= seen_low | ~word_clk_sync;
            end
            if (choose)
                edge_falling <= ~word_clk_sync;
        end
    end

    assign clock_seen = seen_high & seen_low;

    // falling-edge copy
    logic [31:0] data_fall;
    logic [31:0] err_fall;

    always_ff @(negedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            data_fall <= '0;
            err_fall  <= '0;
        end else begin
            data_fall <= rx_data;
            err_fall  <= rx_err;
        end
    end

    // words on the wclk rise
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            err_word  <= '0;
        end else if (edge_falling) begin
            data_word <= data_fall;
            err_word  <= err_fall;
        end else begin
            data_word <= rx_data;
            err_word  <= rx_err;
        end
    end

endmodule
