* ---------------------------------------------------------------------------
* clock_code.sp : slicer clocks of the lane at one interpolator code
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc
.include clock_sources.inc
.include $ROOT/benches/clock_lane.inc

* ---------------------------------------------------------------------------
* Slicer and divider loads, as in the lane
* ---------------------------------------------------------------------------
* The slicers' inputs are held 20 mV apart, so every slicer decides at each
* of its edges and loads its clock as in the lane.
Vdata_p   data_p  0  0.48
Vdata_n   data_n  0  0.46
Vthr      thr     0  0.47
Xslc_d0   data_p data_n  thr thr  ck   sd0 sd0b  vslc 0  rx_slicer
Xslc_e0   data_n data_p  thr thr  ck   se0 se0b  vslc 0  rx_slicer
Xslc_d1   data_p data_n  thr thr  ckb  sd1 sd1b  vslc 0  rx_slicer
Xslc_e1   data_n data_p  thr thr  ckb  se1 se1b  vslc 0  rx_slicer
Xdiv4e    ckb   ck     ck4e  ck4eb  vdes 0  clk_div
Xretime   ck4e  ck     ckb   ck4o   ck4ob  vdes 0  clk_retime
Xdiv2     ck4e  ck4eb  ck2   ck2b   vdes 0  clk_div

* rx_des clock pins, a gate each
Cck4e     ck4e   0  0.6f
Cck4eb    ck4eb  0  0.6f
Cck4o     ck4o   0  0.6f
Cck4ob    ck4ob  0  0.6f
Cck2      ck2    0  0.6f
Cck2b     ck2b   0  0.6f

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vslc      vslc    0  {vdd}
Vdes      vdes    0  {vdd}
Vpi       vpi     0  {vdd}
Vclk      vclk    0  {vdd}
Vload     vload   0  {vdd}
Vnbr      vnbr    0  {vdd}
Vbench    vbench  0  {vdd}

.option rshunt=1e8

.control
run
write clock.raw v(ck) v(ckb)
.endc
.end
