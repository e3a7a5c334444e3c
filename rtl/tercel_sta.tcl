# ---------------------------------------------------------------------------
# tercel_sta.tcl : slow-corner timing of the synthesised logic
# ---------------------------------------------------------------------------
set folder $::env(STA_DIR)
foreach library [glob $folder/lib/*.lib] {
    read_liberty $library
}
read_verilog $folder/netlist.v
link_design tercel_top

# clocks
# clk2g comes from the same source as wclk with its edges aligned, so the two are timed as related clocks.
create_clock -name wclk  -period 2000 [get_ports wclk]
create_clock -name clk2g -period 500  [get_ports clk2g]
set_input_delay  0 -clock wclk [delete_from_list [all_inputs] [get_ports {wclk clk2g}]]
set_output_delay 0 -clock wclk [all_outputs]

# The receive buses are taken by their own word clocks through the capture registers, and rst_n is asynchronous.
set_false_path -from [get_ports {rx_data* rx_err* rx_word_clk* rst_n}]

report_checks -path_delay max -group_path_count 1 -digits 1 -fields {fanout cap}
report_worst_slack -max -digits 1
report_wns -digits 1
report_tns -digits 1
