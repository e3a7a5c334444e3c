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

    // word clock synchronisers on both edges
    logic rise_meta;
    logic rise_sync;
    logic fall_meta;
    logic fall_sync;
    logic running;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta <= 1'b0;
            rise_sync <= 1'b0;
        end else begin
            rise_meta <= rx_word_clk;
            rise_sync <= rise_meta;
        end
    end

    always_ff @(negedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= 1'b0;
            fall_sync <= 1'b0;
        end else begin
            fall_meta <= rx_word_clk;
            fall_sync <= fall_meta;
        end
    end

    // The word clock has the period of wclk, so a running one reads differently on the two edges of wclk and a
    // stopped one reads the same.
    assign running = rise_sync ^ fall_sync;

    // edge choice
    // A high sample means the wclk rise falls within the middle half of the word, so the rise is kept. A low sample
    // puts the rise near a word change, and the fall one nanosecond later is in the middle half instead.
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            clock_seen   <= 1'b0;
            edge_falling <= 1'b0;
        end else begin
            if (clear)
                clock_seen <= 1'b0;
            else if (running)
                clock_seen <= 1'b1;
            if (choose)
                edge_falling <= ~rise_sync;
        end
    end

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
