// ---------------------------------------------------------------------------
// reset_tb.sv : unknown output bits of tercel_top after reset
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

    localparam int WORD_PS = 2000;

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
    always #(WORD_PS / 2) rx_word_clk = ~rx_word_clk;

    // unknown bits, each bit counted once over every sample
    logic [63:0]  tx_data_unknown = '0;
    logic [127:0] pi_therm_unknown = '0;
    logic [15:0]  pi_sign_unknown = '0;
    logic [47:0]  dac_code_unknown = '0;
    logic [31:0]  reg_rdata_unknown = '0;
    logic         trained_unknown = 1'b0;
    logic         train_fail_unknown = 1'b0;

    function automatic logic is_unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    task automatic take_sample;
        foreach (tx_data[i])   tx_data_unknown[i]   |= is_unknown(tx_data[i]);
        foreach (pi_therm[i])  pi_therm_unknown[i]  |= is_unknown(pi_therm[i]);
        foreach (pi_sign[i])   pi_sign_unknown[i]   |= is_unknown(pi_sign[i]);
        foreach (dac_code[i])  dac_code_unknown[i]  |= is_unknown(dac_code[i]);
        foreach (reg_rdata[i]) reg_rdata_unknown[i] |= is_unknown(reg_rdata[i]);
        trained_unknown    |= is_unknown(trained);
        train_fail_unknown |= is_unknown(train_fail);
    endtask

    // samples in reset, just after release and after 64 words, with the registers read at every address
    initial begin
        #(WORD_PS * 3 + 100);
        take_sample();
        #(WORD_PS);
        rst_n = 1'b1;
        #(WORD_PS + 100);
        take_sample();
        for (int address = 0; address < 64; address++) begin
            reg_addr = 6'(address);
            #(WORD_PS);
            take_sample();
        end
        $display("unknown tx_data %0d", $countones(tx_data_unknown));
        $display("unknown pi_therm %0d", $countones(pi_therm_unknown));
        $display("unknown pi_sign %0d", $countones(pi_sign_unknown));
        $display("unknown dac_code %0d", $countones(dac_code_unknown));
        $display("unknown reg_rdata %0d", $countones(reg_rdata_unknown));
        $display("unknown trained %0d", trained_unknown);
        $display("unknown train_fail %0d", train_fail_unknown);
        $display("reset test done");
        $finish;
    end

endmodule
