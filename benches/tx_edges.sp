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
Vdrv      vdrv    0  {vdd}
Vterm     vterm   0  {vdd}
Vbench    vbench  0  {vdd}

* ---------------------------------------------------------------------------
* Source buffers
* ---------------------------------------------------------------------------
Xbp0      p0_src    p0      vbench 0  bench_buf nout=4 pout=6
Xbp1      p1_src    p1      vbench 0  bench_buf nout=4 pout=6
Xbp2      p2_src    p2      vbench 0  bench_buf nout=4 pout=6
Xbp3      p3_src    p3      vbench 0  bench_buf nout=4 pout=6
Xbck0     ck0_src   txck0   vbench 0  bench_buf
Xbckb0    ckb0_src  txckb0  vbench 0  bench_buf
Xbck1     ck1_src   txck1   vbench 0  bench_buf
Xbckb1    ckb1_src  txckb1  vbench 0  bench_buf
Xbck2     ck2_src   txck2   vbench 0  bench_buf
Xbckb2    ckb2_src  txckb2  vbench 0  bench_buf
Xbck3     ck3_src   txck3   vbench 0  bench_buf
Xbckb3    ckb3_src  txckb3  vbench 0  bench_buf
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
