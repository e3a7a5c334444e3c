* ---------------------------------------------------------------------------
* lane_pulse.sp : single-bit responses of the data path
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc
.include pulse_sources.inc
.include $ROOT/benches/lane_front.inc

* Slicer clocks are held, even pair evaluating and odd pair in precharge, so
* the amplifier sees both input loads and no kickback. The deserialiser latch
* is a stand-in here (one latch input each).
Xck       vbench_n  ck   vbench 0  bench_reg
Xckb      vbench    ckb  vbench 0  bench_reg
Nsd0n  sd0x  sd0  0     0     nmos_lvt l=20n nfin=1
Nsd0p  sd0x  sd0  vbench vbench pmos_lvt l=20n nfin=1
Nsd1n  sd1x  sd1  0     0     nmos_lvt l=20n nfin=1
Nsd1p  sd1x  sd1  vbench vbench pmos_lvt l=20n nfin=1
Nse0n  se0x  se0  0     0     nmos_lvt l=20n nfin=1
Nse0p  se0x  se0  vbench vbench pmos_lvt l=20n nfin=1
Nse1n  se1x  se1  0     0     nmos_lvt l=20n nfin=1
Nse1p  se1x  se1  vbench vbench pmos_lvt l=20n nfin=1

Vser      vser    0  {vdd}
Vserck    vserck  0  {vdd}
Vdrv      vdrv    0  {vdd}
Vterm     vterm   0  {vdd}
Vamp      vamp    0  {vdd}
Vslc      vslc    0  {vdd}
Vnbr      vnbr    0  {vdd}
Vbench    vbench  0  {vdd}

* The dynamic latch of tx_mux2 floats at DC, so every node gets a shunt.
* Gmin stepping fails here at tt before source stepping finds the operating
* point, and skipping it cut the pulse run by 30% with the same responses.
.option rshunt=1e8
.option gminsteps=0

* 10 aF on every node, as in the lane deck. Under the planted DAC slip the ff
* pulse run stopped at 23 ps in the line ladder without it (timestep too small).
.option cshunt=1e-17

.control
run
write pulse.raw v(dp) v(dn) v(pad_rx) v(serial)
.endc
.end
