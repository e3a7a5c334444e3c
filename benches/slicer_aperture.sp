* ---------------------------------------------------------------------------
* slicer_aperture.sp : slicer sampling instant against its clock
* ---------------------------------------------------------------------------
.include $ROOT/benches/bench.inc
.include aperture_sources.inc

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vpi       vpi     0  {vdd}
Vslc      vslc    0  {vdd}
Vdes      vdes    0  {vdd}
Vbench    vbench  0  {vdd}
Vdd       vdd     0  {vdd}

* ---------------------------------------------------------------------------
* Slicer clocks
* ---------------------------------------------------------------------------
* An 8 GHz sine at the interpolator's output level, through its 400 ohm
* loads, starts at its mean, so the converter's AC coupling needs no settling.
* The converter's cross-coupled pair is set to the side the sine moves to
* first, because the balanced start leaves no operating point at ss.
Vpip      pisp    0  sin(0.6 0.09 8G 0 0 0)
Vpin      pisn    0  sin(0.6 0.09 8G 0 0 180)
Rpip      pisp    pi_p  {400*rscale}
Rpin      pisn    pi_n  {400*rscale}
Xc2c      pi_p pi_n  ck ckb  vpi 0  clk_c2c
.ic v(xc2c.cp)={vdd} v(xc2c.cn)=0

* ---------------------------------------------------------------------------
* Data from the amplifier, 400 ohm outputs
* ---------------------------------------------------------------------------
Rdatp     datp    dp  {400*rscale}
Rdatn     datn    dn  {400*rscale}

* ---------------------------------------------------------------------------
* Slicers as in the lane
* ---------------------------------------------------------------------------
* replica reference for the DAC
Xrterm    rpad rtap dacref  vslc 0  rx_term
Xdac_d    zero zero zero zero zero zero  dacref  thdp thdn  vslc 0  rx_dac
Xzero     vbench zero  vbench 0  bench_reg
Xslc_d0   dp dn  thdp thdn  ck   sd0 sd0b  vslc 0  rx_slicer
Xslc_e0   dp dn  thdp thdn  ck   se0 se0b  vslc 0  rx_slicer
Xslc_d1   dp dn  thdp thdn  ckb  sd1 sd1b  vslc 0  rx_slicer
Xslc_e1   dp dn  thdp thdn  ckb  se1 se1b  vslc 0  rx_slicer

* ---------------------------------------------------------------------------
* Clock and output loads
* ---------------------------------------------------------------------------
* The dividers only load the clocks and the deserialiser here, so their start
* state is set.
Xdiv4e    ckb   ck     ck4e  ck4eb  vdes 0  clk_div
Xretime   ck4e  ck     ckb    ck4o  ck4ob  vdes 0  clk_retime
Xdiv2     ck4e  ck4eb  ck2   ck2b   vdes 0  clk_div
.ic v(xdiv4e.s)=0 v(xdiv4e.m)={vdd}
.ic v(xdiv2.s)=0 v(xdiv2.m)=0
Xdes_d0   sd0 sd0b  ck4e ck4eb ck2 ck2b  qd0_0 qd0_1 qd0_2 qd0_3  vdes 0  rx_des
Xdes_d1   sd1 sd1b  ck4o ck4ob ck2 ck2b  qd1_0 qd1_1 qd1_2 qd1_3  vdes 0  rx_des

.option rshunt=1e9

.control
run
write aperture.raw v(ck) v(ckb) v(dp) v(dn) v(sd0) v(sd1)
.endc
.end
