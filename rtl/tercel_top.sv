// ---------------------------------------------------------------------------
// tercel_top.sv : eight bit slices, sequencer and registers
// ---------------------------------------------------------------------------
module tercel_top (
    input  logic         wclk,
    input  logic         clk2g,
    input  logic         rst_n,
    input  logic [255:0] rx_data,
    input  logic [255:0] rx_err,
    input  logic [7:0]   rx_word_clk,
    output logic [63:0]  tx_data,
    output logic [127:0] pi_therm,
    output logic [15:0]  pi_sign,
    output logic [47:0]  dac_code,
    input  logic [5:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    output logic [31:0]  reg_rdata,
    output logic         trained,
    output logic         train_fail
);

    // placeholder outputs until the slices land
    assign tx_data    = '0;
    assign pi_therm   = '0;
    assign pi_sign    = '0;
    assign dac_code   = '0;
    assign reg_rdata  = '0;
    assign trained    = 1'b0;
    assign train_fail = 1'b0;

endmodule
