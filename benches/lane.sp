* ---------------------------------------------------------------------------
* lane.sp : one bit and the clock lane on transistors
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc
.include lane_sources.inc
.include $ROOT/benches/lane_front.inc

.include $ROOT/benches/clock_lane.inc

* ---------------------------------------------------------------------------
* Dividers
* ---------------------------------------------------------------------------
* 4 GHz for the even slicers toggles on CKB, and the odd slicers' copy is its
* complement retimed on CK, so ck4o leads ck4e by 62.5 ps from any start
Xdiv4e    ckb   ck     ck4e  ck4eb  vdes 0  clk_div
Xretime   ck4e  ck     ckb   ck4o   ck4ob  vdes 0  clk_retime
Xdiv2     ck4e  ck4eb  ck2   ck2b   vdes 0  clk_div
Xdiv1     ck2b  ck2    ck1   ck1b   vdes 0  clk_div
Xdiv05    ck1   ck1b   ck05  ck05b  vdes 0  clk_div

* ---------------------------------------------------------------------------
* Deserialisers and word registers
* ---------------------------------------------------------------------------
Xdes_d0   sd0 sd0b  ck4e ck4eb ck2 ck2b  qd0_0 qd0_1 qd0_2 qd0_3  vdes 0  rx_des
Xdes_d1   sd1 sd1b  ck4o ck4ob ck2 ck2b  qd1_0 qd1_1 qd1_2 qd1_3  vdes 0  rx_des
Xdes_e0   se0 se0b  ck4e ck4eb ck2 ck2b  qe0_0 qe0_1 qe0_2 qe0_3  vdes 0  rx_des
Xdes_e1   se1 se1b  ck4o ck4ob ck2 ck2b  qe1_0 qe1_1 qe1_2 qe1_3  vdes 0  rx_des
Xw_d0_0   qd0_0 ck1 ck05  wd0_00 wd0_01 wd0_02 wd0_03  vdes 0  rx_word
Xw_d1_0   qd1_0 ck1 ck05  wd1_00 wd1_01 wd1_02 wd1_03  vdes 0  rx_word
* Every other word register is represented by the devices that its pins and
* first rank put on rx_des and the dividers. Each data rx_des keeps one full
* register, whose words carry a quarter of the bits, and every bit is
* compared at the slicer and at rx_des.
Xw_d0_1   qd0_1 ck1 ck05  vdes 0  rx_word_pins
Xw_d0_2   qd0_2 ck1 ck05  vdes 0  rx_word_pins
Xw_d0_3   qd0_3 ck1 ck05  vdes 0  rx_word_pins
Xw_d1_1   qd1_1 ck1 ck05  vdes 0  rx_word_pins
Xw_d1_2   qd1_2 ck1 ck05  vdes 0  rx_word_pins
Xw_d1_3   qd1_3 ck1 ck05  vdes 0  rx_word_pins
Xw_e0_0   qe0_0 ck1 ck05  vdes 0  rx_word_pins
Xw_e0_1   qe0_1 ck1 ck05  vdes 0  rx_word_pins
Xw_e0_2   qe0_2 ck1 ck05  vdes 0  rx_word_pins
Xw_e0_3   qe0_3 ck1 ck05  vdes 0  rx_word_pins
Xw_e1_0   qe1_0 ck1 ck05  vdes 0  rx_word_pins
Xw_e1_1   qe1_1 ck1 ck05  vdes 0  rx_word_pins
Xw_e1_2   qe1_2 ck1 ck05  vdes 0  rx_word_pins
Xw_e1_3   qe1_3 ck1 ck05  vdes 0  rx_word_pins

* logic inputs of the word bus, a flip-flop D pin each
Cwd0_00  wd0_00  0  0.6f
Cwd0_01  wd0_01  0  0.6f
Cwd0_02  wd0_02  0  0.6f
Cwd0_03  wd0_03  0  0.6f
Cwd1_00  wd1_00  0  0.6f
Cwd1_01  wd1_01  0  0.6f
Cwd1_02  wd1_02  0  0.6f
Cwd1_03  wd1_03  0  0.6f

* ---------------------------------------------------------------------------
* Pin load of rx_word
* ---------------------------------------------------------------------------
* Clock buffers and the three input gates of rx_word at its own sizes. The
* internal clock nets carry the TG gates that are left out as capacitance.
.subckt rx_word_pins d ck1 ck05 vdd vss
Nc1bn    c1b   ck1   vss   vss  nmos_lvt l=20n nfin=2
Nc1bp    c1b   ck1   vdd   vdd  pmos_lvt l=20n nfin=2
Nc1n     c1    c1b   vss   vss  nmos_lvt l=20n nfin=2
Nc1p     c1    c1b   vdd   vdd  pmos_lvt l=20n nfin=2
Nc5bn    c5b   ck05  vss   vss  nmos_lvt l=20n nfin=3
Nc5bp    c5b   ck05  vdd   vdd  pmos_lvt l=20n nfin=3
Nc5n     c5    c5b   vss   vss  nmos_lvt l=20n nfin=3
Nc5p     c5    c5b   vdd   vdd  pmos_lvt l=20n nfin=3
Nvinn    d     c1    v     vss  nmos_lvt l=20n nfin=1
Nvinp    d     c1b   v     vdd  pmos_lvt l=20n nfin=1
Nvfwn    vb    v     vss   vss  nmos_lvt l=20n nfin=1
Nvfwp    vb    v     vdd   vdd  pmos_lvt l=20n nfin=1
Na1inn   d     c5b   a1    vss  nmos_lvt l=20n nfin=1
Na1inp   d     c5    a1    vdd  pmos_lvt l=20n nfin=1
Na1fwn   a1b   a1    vss   vss  nmos_lvt l=20n nfin=1
Na1fwp   a1b   a1    vdd   vdd  pmos_lvt l=20n nfin=1
Nb3inn   d     c5    b3    vss  nmos_lvt l=20n nfin=1
Nb3inp   d     c5b   b3    vdd  pmos_lvt l=20n nfin=1
Nb3fwn   b3b   b3    vss   vss  nmos_lvt l=20n nfin=1
Nb3fwp   b3b   b3    vdd   vdd  pmos_lvt l=20n nfin=1

* wire load, with 3 (c1) and 18 (c5) TG fins at 58 aF
Cc1b     c1b   vss  {0.15f*wscale+0.17f}
Cc1      c1    vss  {0.15f*wscale+0.17f}
Cc5b     c5b   vss  {0.15f*wscale+1.04f}
Cc5      c5    vss  {0.15f*wscale+1.04f}
Cv       v     vss  {0.15f*wscale}
Cvb      vb    vss  {0.15f*wscale}
Ca1      a1    vss  {0.15f*wscale}
Ca1b     a1b   vss  {0.15f*wscale}
Cb3      b3    vss  {0.15f*wscale}
Cb3b     b3b   vss  {0.15f*wscale}
.ends rx_word_pins

* ---------------------------------------------------------------------------
* Supplies, one a block group
* ---------------------------------------------------------------------------
Vser      vser    0  {vdd}
Vserck    vserck  0  {vdd}
Vdrv      vdrv    0  {vdd}
Vterm     vterm   0  {vdd}
Vamp      vamp    0  {vdd}
Vslc      vslc    0  {vdd}
Vdes      vdes    0  {vdd}
Vpi       vpi     0  {vdd}
Vclk      vclk    0  {vdd}
Vload     vload   0  {vdd}
Vnbr      vnbr    0  {vdd}
Vbench    vbench  0  {vdd}

* Idle current nodes of the interpolators and the dynamic latch of tx_mux2 are
* held only by leakage, so every node gets a shunt to reach an operating point.
.option rshunt=1e8

* The default sparse solver is kept. With KLU the operating point failed at ss
* and ff_hr, and from the default solver's operating point the ff_hr transient
* stopped at 21 ps in the line ladder. With the node capacitance below, KLU
* still found no operating point at ff_hr.

* Every node gets 10 aF to ground, a fifteenth of the smallest wire load.
* Without it the ff transient of the earlier deck stopped with timestep too
* small in the victim driver's predriver, at 177 ps or 16.9 ns as the deck
* changed.
.option cshunt=1e-17

* lane_sources.inc holds the run and its progress pauses.

* ---------------------------------------------------------------------------
* Saved nets
* ---------------------------------------------------------------------------
.save v(dp) v(dn) v(ck) v(ckb) v(ck4e) v(ck4o) v(ck2) v(ck1) v(ck05) v(pad_rx) v(cpad_rx)
+ v(sd0) v(sd1) v(se0) v(se1)
+ v(qd0_0) v(qd0_1) v(qd0_2) v(qd0_3) v(qd1_0) v(qd1_1) v(qd1_2) v(qd1_3) v(qe0_0) v(qe0_1) v(qe0_2) v(qe0_3) v(qe1_0) v(qe1_1) v(qe1_2) v(qe1_3)
+ v(wd0_00) v(wd0_01) v(wd0_02) v(wd0_03) v(wd1_00) v(wd1_01) v(wd1_02) v(wd1_03)
+ i(vser) i(vserck) i(vdrv) i(vterm) i(vamp) i(vslc) i(vdes) i(vpi) i(vclk)

.control
write lane.raw
.endc
.end
