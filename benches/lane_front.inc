* ---------------------------------------------------------------------------
* lane_front.inc : serialiser, data line, neighbours and receive front end
* ---------------------------------------------------------------------------
* Shared by the lane deck and its pulse-response deck. Sources (node *_src)
* come from the generated include of each run.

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
Xbna      na_src    na_in   vbench 0  bench_buf
Xbnb      nb_src    nb_in   vbench 0  bench_buf

* ---------------------------------------------------------------------------
* Transmitter of the bit
* ---------------------------------------------------------------------------
Xckbuf    p0_in p1_in p2_in p3_in ck0_in ckb0_in ck1_in ckb1_in ck2_in ckb2_in ck3_in ckb3_in  p0 p1 p2 p3 txck0 txckb0 txck1 txckb1 txck2 txckb2 txck3 txckb3  vserck 0  tx_ckbuf
Xmux2_0   d00 d01 txck0 txckb0 ser0  vser 0  tx_mux2
Xmux2_1   d10 d11 txck1 txckb1 ser1  vser 0  tx_mux2
Xmux2_2   d20 d21 txck2 txckb2 ser2  vser 0  tx_mux2
Xmux2_3   d30 d31 txck3 txckb3 ser3  vser 0  tx_mux2
Xmux4     ser0 ser1 ser2 ser3 p0 p1 p2 p3 serial  vser 0  tx_mux4
Xdrv      serial  en en en en en en en en  pad_tx  vdrv 0  tx_drv

* segment enables, about 90 fF of gates
Xen       vbench_n  en  vbench 0  bench_reg nfin=8

* neighbours, bench sources with the driver's impedance and edge
Xdrv_a    na_in   na_tx  vnbr 0  bench_nbr
Xdrv_b    nb_in   nb_tx  vnbr 0  bench_nbr

* ---------------------------------------------------------------------------
* Data line and pads
* ---------------------------------------------------------------------------
Xline     na_tx pad_tx nb_tx  na_rx pad_rx nb_rx  0  line8mm
Xpad_t    pad_tx  0  pad_esd
Xpad_r    pad_rx  0  pad_esd
Xpad_ta   na_tx   0  pad_esd
Xpad_tb   nb_tx   0  pad_esd
Xpad_ra   na_rx   0  pad_esd
Xpad_rb   nb_rx   0  pad_esd

* ---------------------------------------------------------------------------
* Receive front end
* ---------------------------------------------------------------------------
Xterm     pad_rx  tap  ref  vterm 0  rx_term
Xterm_a   na_rx   tap_a ref_a  vnbr 0  rx_term
Xterm_b   nb_rx   tap_b ref_b  vnbr 0  rx_term
Xamp      tap ref  dp dn  vamp 0  rx_amp

* thresholds: data slicers at code 0, error slicers at the trained code
Xdac_d    zero zero zero zero zero zero  ref  thdp thdn  vslc 0  rx_dac
Xdac_e    dac0 dac1 dac2 dac3 dac4 dac5  ref  thep then  vslc 0  rx_dac
Xzero     vbench zero  vbench 0  bench_reg
Xrdac0    dac0_b dac0  vbench 0  bench_reg
Xrdac1    dac1_b dac1  vbench 0  bench_reg
Xrdac2    dac2_b dac2  vbench 0  bench_reg
Xrdac3    dac3_b dac3  vbench 0  bench_reg
Xrdac4    dac4_b dac4  vbench 0  bench_reg
Xrdac5    dac5_b dac5  vbench 0  bench_reg

* four slicers, even pair on ck and odd pair on ckb
Xslc_d0   dp dn  thdp thdn  ck   sd0 sd0b  vslc 0  rx_slicer
Xslc_e0   dp dn  thep then  ck   se0 se0b  vslc 0  rx_slicer
Xslc_d1   dp dn  thdp thdn  ckb  sd1 sd1b  vslc 0  rx_slicer
Xslc_e1   dp dn  thep then  ckb  se1 se1b  vslc 0  rx_slicer
