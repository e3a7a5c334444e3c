* ---------------------------------------------------------------------------
* rx_dac_settle.sp : DAC output after code writes, as in the lane
* ---------------------------------------------------------------------------
.include $ROOT/benches/bench.inc
.include settle_sources.inc

* ---------------------------------------------------------------------------
* Supplies and front end
* ---------------------------------------------------------------------------
Vsupply vdd    0 {vdd}
Vbench  vbench 0 {vdd}

* pad at rest behind the line's 50 ohm
Vpad    padsrc 0 {vdd/2}
Rpad    padsrc pad 50
Xterm   pad tap ref vdd 0 rx_term
Xamp    tap ref dp dn vdd 0 rx_amp

* ---------------------------------------------------------------------------
* Code registers and DACs
* ---------------------------------------------------------------------------
* The register inputs step as the lane's do, from settle_sources.inc.
Xrdac0  dac0_b dac0 vbench 0 bench_reg
Xrdac1  dac1_b dac1 vbench 0 bench_reg
Xrdac2  dac2_b dac2 vbench 0 bench_reg
Xrdac3  dac3_b dac3 vbench 0 bench_reg
Xrdac4  dac4_b dac4 vbench 0 bench_reg
Xrdac5  dac5_b dac5 vbench 0 bench_reg
Xzero   vbench zero vbench 0 bench_reg

Xdac_d  zero zero zero zero zero zero  ref thdp thdn  vdd 0 rx_dac
Xdac_e  dac0 dac1 dac2 dac3 dac4 dac5  ref thep then  vdd 0 rx_dac

* ---------------------------------------------------------------------------
* Slicer loads
* ---------------------------------------------------------------------------
* The clocks are held, so the slicers load the DAC outputs without kicking
* them, and the run shows the DAC's own settling.
Xslc_d0 dp dn thdp thdn zero sd0 sd0b vdd 0 rx_slicer
Xslc_e0 dp dn thep then zero se0 se0b vdd 0 rx_slicer
Xslc_d1 dp dn thdp thdn zero sd1 sd1b vdd 0 rx_slicer
Xslc_e1 dp dn thep then zero se1 se1b vdd 0 rx_slicer

.control
run
write settle.raw v(then) v(thep)
.endc
