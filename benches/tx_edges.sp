* ---------------------------------------------------------------------------
* tx_edges.sp : serialiser edge timing against the preceding run
* ---------------------------------------------------------------------------
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc
.include edge_sources.inc

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vser      vser    0  {vdd}
Vserck    vserck  0  {vdd}
Vdrv      vdrv    0  {vdd}
Vterm     vterm   0  {vdd}
Vbench    vbench  0  {vdd}

* ---------------------------------------------------------------------------
* Source buffers
* ---------------------------------------------------------------------------
Xbp0      p0_src    p0_in    vbench 0  bench_inv
Xbp1      p1_src    p1_in    vbench 0  bench_inv
Xbp2      p2_src    p2_in    vbench 0  bench_inv
Xbp3      p3_src    p3_in    vbench 0  bench_inv
Xbck0     ck0_src   ck0_in   vbench 0  bench_inv
Xbckb0    ckb0_src  ckb0_in  vbench 0  bench_inv
Xbck1     ck1_src   ck1_in   vbench 0  bench_inv
Xbckb1    ckb1_src  ckb1_in  vbench 0  bench_inv
Xbck2     ck2_src   ck2_in   vbench 0  bench_inv
Xbckb2    ckb2_src  ckb2_in  vbench 0  bench_inv
Xbck3     ck3_src   ck3_in   vbench 0  bench_inv
Xbckb3    ckb3_src  ckb3_in  vbench 0  bench_inv
Xbd00     d00_src   d00     vbench 0  bench_buf
Xbd01     d01_src   d01     vbench 0  bench_buf
Xbd10     d10_src   d10     vbench 0  bench_buf
Xbd11     d11_src   d11     vbench 0  bench_buf
Xbd20     d20_src   d20     vbench 0  bench_buf
Xbd21     d21_src   d21     vbench 0  bench_buf
Xbd30     d30_src   d30     vbench 0  bench_buf
Xbd31     d31_src   d31     vbench 0  bench_buf

* ---------------------------------------------------------------------------
* Serialiser and driver
* ---------------------------------------------------------------------------
Xckbuf    p0_in p1_in p2_in p3_in ck0_in ckb0_in ck1_in ckb1_in ck2_in ckb2_in ck3_in ckb3_in  p0 p1 p2 p3 txck0 txckb0 txck1 txckb1 txck2 txckb2 txck3 txckb3  vserck 0  tx_ckbuf
Xmux2_0   d00 d01 txck0 txckb0 ser0  vser 0  tx_mux2
Xmux2_1   d10 d11 txck1 txckb1 ser1  vser 0  tx_mux2
Xmux2_2   d20 d21 txck2 txckb2 ser2  vser 0  tx_mux2
Xmux2_3   d30 d31 txck3 txckb3 ser3  vser 0  tx_mux2
Xmux4     ser0 ser1 ser2 ser3 p0 p1 p2 p3 serial  vser 0  tx_mux4
Xdrv      serial  on on on on on on on on  pad_tx  vdrv 0  tx_drv

* the line's 50 ohm input, the termination at the far end
Xpad_t    pad_tx  0  pad_esd
Xterm     pad_tx  tap  ref  vterm 0  rx_term

.option rshunt=1e8

.control
run
write edges.raw v(serial) v(pad_tx)
.endc
.end
