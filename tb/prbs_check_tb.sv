// ---------------------------------------------------------------------------
// prbs_check_tb.sv : PRBS checker on words read from a file
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs_check_tb;

    localparam int MAX_WORDS = 4096;

    logic        wclk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] data_word = '0;
    logic        clear = 1'b1;
    logic        enable = 1'b0;
    logic        counting = 1'b1;
    logic [6:0]  word_errors;
    logic        word_bad;
    logic [31:0] errors;
    logic [31:0] words [MAX_WORDS];
    int          count;
    string       path;

    tercel_prbs_check dut (.*);

    always #1000 wclk = ~wclk;

    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words=FILE");
        if (!$value$plusargs("count=%d", count) || count < 1 || count > MAX_WORDS)
            $fatal(1, "no +count=N within 1 to %0d", MAX_WORDS);
        $readmemh(path, words, 0, count - 1);
        repeat (2) @(negedge wclk);
        rst_n = 1'b1;
        @(negedge wclk);
        clear = 1'b0;
        for (int n = 0; n < count; n++) begin
            data_word = words[n];
            enable    = 1'b1;
            @(negedge wclk);
        end

        // the error register trails its word by one cycle
        enable = 1'b0;
        @(negedge wclk);
        $display("errors %0d", errors);
        $finish;
    end

endmodule
