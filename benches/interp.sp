* ---------------------------------------------------------------------------
* interp.sp : 64-code phase table from eight interpolators
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vclk      vclk    0  {vdd}
Vpi       vpi     0  {vdd}
Vnbr      vnbr    0  {vdd}
Vbench    vbench  0  {vdd}
Vslc      vslc    0  {vdd}
Vdes      vdes    0  {vdd}
Vdd       vdd     0  {vdd}

* ---------------------------------------------------------------------------
* Quiet neighbour driver
* ---------------------------------------------------------------------------
* The output legs of tx_drv holding its pad low, the eight legs merged into
* one of eight times the fins, a resistor of one eighth and eight times the
* wire load. Its gates sit at the rails, where the predriver of a quiet
* driver holds them, so the pad sees the same pull-down and capacitance.
.subckt drv_low pad vdd vss
Nupen     upen     vss  vdd   vdd  pmos_lvt l=20n nfin=2080   ; 8 x 260, enabled
Nup       updrain  vdd  upen  vdd  pmos_lvt l=20n nfin=1040   ; 8 x 130, off
Ndn       dndrain  vdd  dnen  vss  nmos_lvt l=20n nfin=768    ; 8 x 96, on
Ndnen     dnen     vdd  vss   vss  nmos_lvt l=20n nfin=1536   ; 8 x 192, enabled
Rup       updrain  pad  {303/8*rscale}
Rdn       dndrain  pad  {310/8*rscale}
Cupen     upen     vss  {8*0.15f*wscale}
Cupdrain  updrain  vss  {8*0.15f*wscale}
Cdnen     dnen     vss  {8*0.15f*wscale}
Cdndrain  dndrain  vss  {8*0.15f*wscale}
Cpad      pad      vss  {0.15f*wscale}
.ends drv_low

* ---------------------------------------------------------------------------
* Forwarded clock and quiet neighbours
* ---------------------------------------------------------------------------
* The 50% crossings of fc_src rise at 100 ps + k * 125 ps, the time origin
* shared with the lane deck.
Vfc       fc_src  0  pulse(0 {vdd} 90p 20p 20p 42.5p 125p)

Xbfc      fc_src   fc_in   vbench 0  bench_buf
Xdrv_c    fc_in   on on on on on on on on  cpad_tx  vclk 0  tx_drv
Xdrv_ca   ca_tx    vnbr 0  drv_low
Xdrv_cb   cb_tx    vnbr 0  drv_low
Xline_c   ca_tx cpad_tx cb_tx  ca_rx cpad_rx cb_rx  0  line8mm
Xpad_ct   cpad_tx 0  pad_esd
Xpad_cr   cpad_rx 0  pad_esd
Xpad_cta  ca_tx   0  pad_esd
Xpad_ctb  cb_tx   0  pad_esd
Xpad_cra  ca_rx   0  pad_esd
Xpad_crb  cb_rx   0  pad_esd
Xterm_c   cpad_rx ctap cref  vclk 0  rx_term
Xterm_ca  ca_rx   ctap_a cref_a  vnbr 0  rx_term
Xterm_cb  cb_rx   ctap_b cref_b  vnbr 0  rx_term
Xamp_c    ctap cref  camp_p camp_n  vclk 0  rx_amp

* ---------------------------------------------------------------------------
* Polyphase filter, limiters and I/Q lines
* ---------------------------------------------------------------------------
Xppf      camp_p camp_n  ppf_ip ppf_in ppf_qp ppf_qn  clk_ppf
Xlim_i    ppf_ip ppf_in  lim_ip lim_in  vclk 0  clk_lim
Xlim_q    ppf_qp ppf_qn  lim_qp lim_qn  vclk 0  clk_lim
Rline_ip  lim_ip  ip  {50*rscale}
Rline_in  lim_in  in  {50*rscale}
Rline_qp  lim_qp  qp  {50*rscale}
Rline_qn  lim_qn  qn  {50*rscale}
Cline_ip  ip  0  {50f*cscale}
Cline_in  in  0  {50f*cscale}
Cline_qp  qp  0  {50f*cscale}
Cline_qn  qn  0  {50f*cscale}

* ---------------------------------------------------------------------------
* Code writes
* ---------------------------------------------------------------------------
* Interpolator b steps from code 8b to 8b + 8, one code a period, so every
* step is taken on one interpolator between two neighbouring states. The
* eight are staggered by one eighth of a period, and each write lands 115 ps
* ahead of the edge it moves, so the edge before it still belongs to the old
* code. The sign of a phase whose weight reaches zero in state 8 is left
* alone, because it cannot move the edge.
*
* The first state waits 2 ns for the clock converters' AC-coupled bias. It
* settles from the operating point with a time constant near 0.3 ns at tt and
* more slowly at ss, where the interpolator output is near 0.2 V pk-pk.
*
* Identical lines of one interpolator share a register, and the registers
* invert, so these sources are the complements of the lines.
.param first  = 2002p             ; edge of code 0 in state 0
.func  write(b, k) {first - 115p + b * 15.625p + k * 126.953p}

* Each write is a 20 ps ramp from the time given, written as a smooth
* function of time instead of a PWL source. ngspice cuts its step tenfold
* after every source corner, and the 128 corners of the writes cost about a
* fifth of the run's time points. The corners are rounded over about 0.4 ps.
.func soft(x)      {max(x, 0) + 0.02 * ln(1 + exp(-50 * abs(x)))}
.func ramp(x)      {soft(x + 0.5) - soft(x - 0.5)}
.func rise(w)      {ramp((time - w - 10p) / 20p)}

* Every slicer decides at once, its inputs held 20 mV apart.
Vdata_p   data_p  0  0.48
Vdata_n   data_n  0  0.46
Vthr      thr     0  0.47

* ---------------------------------------------------------------------------
* Interpolator 0, codes 0 to 8
* ---------------------------------------------------------------------------
Bb0_t0    b0_t0_b   0  V = {vdd} * (1 - rise(write(0,1)))
Bb0_t1    b0_t1_b   0  V = {vdd} * (1 - rise(write(0,2)))
Bb0_t2    b0_t2_b   0  V = {vdd} * (1 - rise(write(0,3)))
Bb0_t3    b0_t3_b   0  V = {vdd} * (1 - rise(write(0,4)))
Bb0_t4    b0_t4_b   0  V = {vdd} * (1 - rise(write(0,5)))
Bb0_t5    b0_t5_b   0  V = {vdd} * (1 - rise(write(0,6)))
Bb0_t6    b0_t6_b   0  V = {vdd} * (1 - rise(write(0,7)))
Bb0_t7    b0_t7_b   0  V = {vdd} * (1 - rise(write(0,8)))
Xrb0_t0   b0_t0_b   b0_t0   vbench 0  bench_reg
Xrb0_t1   b0_t1_b   b0_t1   vbench 0  bench_reg
Xrb0_t2   b0_t2_b   b0_t2   vbench 0  bench_reg
Xrb0_t3   b0_t3_b   b0_t3   vbench 0  bench_reg
Xrb0_t4   b0_t4_b   b0_t4   vbench 0  bench_reg
Xrb0_t5   b0_t5_b   b0_t5   vbench 0  bench_reg
Xrb0_t6   b0_t6_b   b0_t6   vbench 0  bench_reg
Xrb0_t7   b0_t7_b   b0_t7   vbench 0  bench_reg
Xrb0_hi   vbench_n  b0_hi   vbench 0  bench_reg
Xrb0_lo   vbench    b0_lo   vbench 0  bench_reg
Xpi0      ip in qp qn  b0_t0 b0_t1 b0_t2 b0_t3 b0_t4 b0_t5 b0_t6 b0_t7 b0_lo b0_lo b0_lo b0_lo b0_lo b0_lo b0_lo b0_lo  b0_hi b0_hi  p0p p0n  vpi 0  clk_pi
Xc2c0     p0p p0n  ck0 ckb0  vpi 0  clk_c2c
Xslc0d0   data_p data_n thr thr  ck0   s0q0 s0b0  vslc 0  rx_slicer
Xslc0e0   data_n data_p thr thr  ck0   s0q1 s0b1  vslc 0  rx_slicer
Xslc0d1   data_p data_n thr thr  ckb0  s0q2 s0b2  vslc 0  rx_slicer
Xslc0e1   data_n data_p thr thr  ckb0  s0q3 s0b3  vslc 0  rx_slicer
Cdes00    s0q0  0  1f
Cdes01    s0q1  0  1f
Cdes02    s0q2  0  1f
Cdes03    s0q3  0  1f
Xdiv0e    ckb0  ck0   d0e d0eb  vdes 0  clk_div
Xrt0      d0e   ck0   ckb0  d0o d0ob  vdes 0  clk_retime
Cdiv0e    d0e   0  1f
Cdiv0eb   d0eb  0  1f
Cdiv0o    d0o   0  1f
Cdiv0ob   d0ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 1, codes 8 to 16
* ---------------------------------------------------------------------------
Bb1_t8    b1_t8_b   0  V = {vdd} * (1 - rise(write(1,1)))
Bb1_t9    b1_t9_b   0  V = {vdd} * (1 - rise(write(1,2)))
Bb1_t10   b1_t10_b  0  V = {vdd} * (1 - rise(write(1,3)))
Bb1_t11   b1_t11_b  0  V = {vdd} * (1 - rise(write(1,4)))
Bb1_t12   b1_t12_b  0  V = {vdd} * (1 - rise(write(1,5)))
Bb1_t13   b1_t13_b  0  V = {vdd} * (1 - rise(write(1,6)))
Bb1_t14   b1_t14_b  0  V = {vdd} * (1 - rise(write(1,7)))
Bb1_t15   b1_t15_b  0  V = {vdd} * (1 - rise(write(1,8)))
Xrb1_t8   b1_t8_b   b1_t8   vbench 0  bench_reg
Xrb1_t9   b1_t9_b   b1_t9   vbench 0  bench_reg
Xrb1_t10  b1_t10_b  b1_t10  vbench 0  bench_reg
Xrb1_t11  b1_t11_b  b1_t11  vbench 0  bench_reg
Xrb1_t12  b1_t12_b  b1_t12  vbench 0  bench_reg
Xrb1_t13  b1_t13_b  b1_t13  vbench 0  bench_reg
Xrb1_t14  b1_t14_b  b1_t14  vbench 0  bench_reg
Xrb1_t15  b1_t15_b  b1_t15  vbench 0  bench_reg
Xrb1_hi   vbench_n  b1_hi   vbench 0  bench_reg
Xrb1_lo   vbench    b1_lo   vbench 0  bench_reg
Xpi1      ip in qp qn  b1_hi b1_hi b1_hi b1_hi b1_hi b1_hi b1_hi b1_hi b1_t8 b1_t9 b1_t10 b1_t11 b1_t12 b1_t13 b1_t14 b1_t15  b1_hi b1_hi  p1p p1n  vpi 0  clk_pi
Xc2c1     p1p p1n  ck1 ckb1  vpi 0  clk_c2c
Xslc1d0   data_p data_n thr thr  ck1   s1q0 s1b0  vslc 0  rx_slicer
Xslc1e0   data_n data_p thr thr  ck1   s1q1 s1b1  vslc 0  rx_slicer
Xslc1d1   data_p data_n thr thr  ckb1  s1q2 s1b2  vslc 0  rx_slicer
Xslc1e1   data_n data_p thr thr  ckb1  s1q3 s1b3  vslc 0  rx_slicer
Cdes10    s1q0  0  1f
Cdes11    s1q1  0  1f
Cdes12    s1q2  0  1f
Cdes13    s1q3  0  1f
Xdiv1e    ckb1  ck1   d1e d1eb  vdes 0  clk_div
Xrt1      d1e   ck1   ckb1  d1o d1ob  vdes 0  clk_retime
Cdiv1e    d1e   0  1f
Cdiv1eb   d1eb  0  1f
Cdiv1o    d1o   0  1f
Cdiv1ob   d1ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 2, codes 16 to 24
* ---------------------------------------------------------------------------
Bb2_t8    b2_t8_b   0  V = {vdd} * rise(write(2,8))
Bb2_t9    b2_t9_b   0  V = {vdd} * rise(write(2,7))
Bb2_t10   b2_t10_b  0  V = {vdd} * rise(write(2,6))
Bb2_t11   b2_t11_b  0  V = {vdd} * rise(write(2,5))
Bb2_t12   b2_t12_b  0  V = {vdd} * rise(write(2,4))
Bb2_t13   b2_t13_b  0  V = {vdd} * rise(write(2,3))
Bb2_t14   b2_t14_b  0  V = {vdd} * rise(write(2,2))
Bb2_t15   b2_t15_b  0  V = {vdd} * rise(write(2,1))
Xrb2_t8   b2_t8_b   b2_t8   vbench 0  bench_reg
Xrb2_t9   b2_t9_b   b2_t9   vbench 0  bench_reg
Xrb2_t10  b2_t10_b  b2_t10  vbench 0  bench_reg
Xrb2_t11  b2_t11_b  b2_t11  vbench 0  bench_reg
Xrb2_t12  b2_t12_b  b2_t12  vbench 0  bench_reg
Xrb2_t13  b2_t13_b  b2_t13  vbench 0  bench_reg
Xrb2_t14  b2_t14_b  b2_t14  vbench 0  bench_reg
Xrb2_t15  b2_t15_b  b2_t15  vbench 0  bench_reg
Xrb2_hi   vbench_n  b2_hi   vbench 0  bench_reg
Xrb2_lo   vbench    b2_lo   vbench 0  bench_reg
Xpi2      ip in qp qn  b2_hi b2_hi b2_hi b2_hi b2_hi b2_hi b2_hi b2_hi b2_t8 b2_t9 b2_t10 b2_t11 b2_t12 b2_t13 b2_t14 b2_t15  b2_lo b2_hi  p2p p2n  vpi 0  clk_pi
Xc2c2     p2p p2n  ck2 ckb2  vpi 0  clk_c2c
Xslc2d0   data_p data_n thr thr  ck2   s2q0 s2b0  vslc 0  rx_slicer
Xslc2e0   data_n data_p thr thr  ck2   s2q1 s2b1  vslc 0  rx_slicer
Xslc2d1   data_p data_n thr thr  ckb2  s2q2 s2b2  vslc 0  rx_slicer
Xslc2e1   data_n data_p thr thr  ckb2  s2q3 s2b3  vslc 0  rx_slicer
Cdes20    s2q0  0  1f
Cdes21    s2q1  0  1f
Cdes22    s2q2  0  1f
Cdes23    s2q3  0  1f
Xdiv2e    ckb2  ck2   d2e d2eb  vdes 0  clk_div
Xrt2      d2e   ck2   ckb2  d2o d2ob  vdes 0  clk_retime
Cdiv2e    d2e   0  1f
Cdiv2eb   d2eb  0  1f
Cdiv2o    d2o   0  1f
Cdiv2ob   d2ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 3, codes 24 to 32
* ---------------------------------------------------------------------------
Bb3_t0    b3_t0_b   0  V = {vdd} * rise(write(3,8))
Bb3_t1    b3_t1_b   0  V = {vdd} * rise(write(3,7))
Bb3_t2    b3_t2_b   0  V = {vdd} * rise(write(3,6))
Bb3_t3    b3_t3_b   0  V = {vdd} * rise(write(3,5))
Bb3_t4    b3_t4_b   0  V = {vdd} * rise(write(3,4))
Bb3_t5    b3_t5_b   0  V = {vdd} * rise(write(3,3))
Bb3_t6    b3_t6_b   0  V = {vdd} * rise(write(3,2))
Bb3_t7    b3_t7_b   0  V = {vdd} * rise(write(3,1))
Xrb3_t0   b3_t0_b   b3_t0   vbench 0  bench_reg
Xrb3_t1   b3_t1_b   b3_t1   vbench 0  bench_reg
Xrb3_t2   b3_t2_b   b3_t2   vbench 0  bench_reg
Xrb3_t3   b3_t3_b   b3_t3   vbench 0  bench_reg
Xrb3_t4   b3_t4_b   b3_t4   vbench 0  bench_reg
Xrb3_t5   b3_t5_b   b3_t5   vbench 0  bench_reg
Xrb3_t6   b3_t6_b   b3_t6   vbench 0  bench_reg
Xrb3_t7   b3_t7_b   b3_t7   vbench 0  bench_reg
Xrb3_hi   vbench_n  b3_hi   vbench 0  bench_reg
Xrb3_lo   vbench    b3_lo   vbench 0  bench_reg
Xpi3      ip in qp qn  b3_t0 b3_t1 b3_t2 b3_t3 b3_t4 b3_t5 b3_t6 b3_t7 b3_lo b3_lo b3_lo b3_lo b3_lo b3_lo b3_lo b3_lo  b3_lo b3_hi  p3p p3n  vpi 0  clk_pi
Xc2c3     p3p p3n  ck3 ckb3  vpi 0  clk_c2c
Xslc3d0   data_p data_n thr thr  ck3   s3q0 s3b0  vslc 0  rx_slicer
Xslc3e0   data_n data_p thr thr  ck3   s3q1 s3b1  vslc 0  rx_slicer
Xslc3d1   data_p data_n thr thr  ckb3  s3q2 s3b2  vslc 0  rx_slicer
Xslc3e1   data_n data_p thr thr  ckb3  s3q3 s3b3  vslc 0  rx_slicer
Cdes30    s3q0  0  1f
Cdes31    s3q1  0  1f
Cdes32    s3q2  0  1f
Cdes33    s3q3  0  1f
Xdiv3e    ckb3  ck3   d3e d3eb  vdes 0  clk_div
Xrt3      d3e   ck3   ckb3  d3o d3ob  vdes 0  clk_retime
Cdiv3e    d3e   0  1f
Cdiv3eb   d3eb  0  1f
Cdiv3o    d3o   0  1f
Cdiv3ob   d3ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 4, codes 32 to 40
* ---------------------------------------------------------------------------
Bb4_t0    b4_t0_b   0  V = {vdd} * (1 - rise(write(4,1)))
Bb4_t1    b4_t1_b   0  V = {vdd} * (1 - rise(write(4,2)))
Bb4_t2    b4_t2_b   0  V = {vdd} * (1 - rise(write(4,3)))
Bb4_t3    b4_t3_b   0  V = {vdd} * (1 - rise(write(4,4)))
Bb4_t4    b4_t4_b   0  V = {vdd} * (1 - rise(write(4,5)))
Bb4_t5    b4_t5_b   0  V = {vdd} * (1 - rise(write(4,6)))
Bb4_t6    b4_t6_b   0  V = {vdd} * (1 - rise(write(4,7)))
Bb4_t7    b4_t7_b   0  V = {vdd} * (1 - rise(write(4,8)))
Xrb4_t0   b4_t0_b   b4_t0   vbench 0  bench_reg
Xrb4_t1   b4_t1_b   b4_t1   vbench 0  bench_reg
Xrb4_t2   b4_t2_b   b4_t2   vbench 0  bench_reg
Xrb4_t3   b4_t3_b   b4_t3   vbench 0  bench_reg
Xrb4_t4   b4_t4_b   b4_t4   vbench 0  bench_reg
Xrb4_t5   b4_t5_b   b4_t5   vbench 0  bench_reg
Xrb4_t6   b4_t6_b   b4_t6   vbench 0  bench_reg
Xrb4_t7   b4_t7_b   b4_t7   vbench 0  bench_reg
Xrb4_hi   vbench_n  b4_hi   vbench 0  bench_reg
Xrb4_lo   vbench    b4_lo   vbench 0  bench_reg
Xpi4      ip in qp qn  b4_t0 b4_t1 b4_t2 b4_t3 b4_t4 b4_t5 b4_t6 b4_t7 b4_lo b4_lo b4_lo b4_lo b4_lo b4_lo b4_lo b4_lo  b4_lo b4_lo  p4p p4n  vpi 0  clk_pi
Xc2c4     p4p p4n  ck4 ckb4  vpi 0  clk_c2c
Xslc4d0   data_p data_n thr thr  ck4   s4q0 s4b0  vslc 0  rx_slicer
Xslc4e0   data_n data_p thr thr  ck4   s4q1 s4b1  vslc 0  rx_slicer
Xslc4d1   data_p data_n thr thr  ckb4  s4q2 s4b2  vslc 0  rx_slicer
Xslc4e1   data_n data_p thr thr  ckb4  s4q3 s4b3  vslc 0  rx_slicer
Cdes40    s4q0  0  1f
Cdes41    s4q1  0  1f
Cdes42    s4q2  0  1f
Cdes43    s4q3  0  1f
Xdiv4e    ckb4  ck4   d4e d4eb  vdes 0  clk_div
Xrt4      d4e   ck4   ckb4  d4o d4ob  vdes 0  clk_retime
Cdiv4e    d4e   0  1f
Cdiv4eb   d4eb  0  1f
Cdiv4o    d4o   0  1f
Cdiv4ob   d4ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 5, codes 40 to 48
* ---------------------------------------------------------------------------
Bb5_t8    b5_t8_b   0  V = {vdd} * (1 - rise(write(5,1)))
Bb5_t9    b5_t9_b   0  V = {vdd} * (1 - rise(write(5,2)))
Bb5_t10   b5_t10_b  0  V = {vdd} * (1 - rise(write(5,3)))
Bb5_t11   b5_t11_b  0  V = {vdd} * (1 - rise(write(5,4)))
Bb5_t12   b5_t12_b  0  V = {vdd} * (1 - rise(write(5,5)))
Bb5_t13   b5_t13_b  0  V = {vdd} * (1 - rise(write(5,6)))
Bb5_t14   b5_t14_b  0  V = {vdd} * (1 - rise(write(5,7)))
Bb5_t15   b5_t15_b  0  V = {vdd} * (1 - rise(write(5,8)))
Xrb5_t8   b5_t8_b   b5_t8   vbench 0  bench_reg
Xrb5_t9   b5_t9_b   b5_t9   vbench 0  bench_reg
Xrb5_t10  b5_t10_b  b5_t10  vbench 0  bench_reg
Xrb5_t11  b5_t11_b  b5_t11  vbench 0  bench_reg
Xrb5_t12  b5_t12_b  b5_t12  vbench 0  bench_reg
Xrb5_t13  b5_t13_b  b5_t13  vbench 0  bench_reg
Xrb5_t14  b5_t14_b  b5_t14  vbench 0  bench_reg
Xrb5_t15  b5_t15_b  b5_t15  vbench 0  bench_reg
Xrb5_hi   vbench_n  b5_hi   vbench 0  bench_reg
Xrb5_lo   vbench    b5_lo   vbench 0  bench_reg
Xpi5      ip in qp qn  b5_hi b5_hi b5_hi b5_hi b5_hi b5_hi b5_hi b5_hi b5_t8 b5_t9 b5_t10 b5_t11 b5_t12 b5_t13 b5_t14 b5_t15  b5_lo b5_lo  p5p p5n  vpi 0  clk_pi
Xc2c5     p5p p5n  ck5 ckb5  vpi 0  clk_c2c
Xslc5d0   data_p data_n thr thr  ck5   s5q0 s5b0  vslc 0  rx_slicer
Xslc5e0   data_n data_p thr thr  ck5   s5q1 s5b1  vslc 0  rx_slicer
Xslc5d1   data_p data_n thr thr  ckb5  s5q2 s5b2  vslc 0  rx_slicer
Xslc5e1   data_n data_p thr thr  ckb5  s5q3 s5b3  vslc 0  rx_slicer
Cdes50    s5q0  0  1f
Cdes51    s5q1  0  1f
Cdes52    s5q2  0  1f
Cdes53    s5q3  0  1f
Xdiv5e    ckb5  ck5   d5e d5eb  vdes 0  clk_div
Xrt5      d5e   ck5   ckb5  d5o d5ob  vdes 0  clk_retime
Cdiv5e    d5e   0  1f
Cdiv5eb   d5eb  0  1f
Cdiv5o    d5o   0  1f
Cdiv5ob   d5ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 6, codes 48 to 56
* ---------------------------------------------------------------------------
Bb6_t8    b6_t8_b   0  V = {vdd} * rise(write(6,8))
Bb6_t9    b6_t9_b   0  V = {vdd} * rise(write(6,7))
Bb6_t10   b6_t10_b  0  V = {vdd} * rise(write(6,6))
Bb6_t11   b6_t11_b  0  V = {vdd} * rise(write(6,5))
Bb6_t12   b6_t12_b  0  V = {vdd} * rise(write(6,4))
Bb6_t13   b6_t13_b  0  V = {vdd} * rise(write(6,3))
Bb6_t14   b6_t14_b  0  V = {vdd} * rise(write(6,2))
Bb6_t15   b6_t15_b  0  V = {vdd} * rise(write(6,1))
Xrb6_t8   b6_t8_b   b6_t8   vbench 0  bench_reg
Xrb6_t9   b6_t9_b   b6_t9   vbench 0  bench_reg
Xrb6_t10  b6_t10_b  b6_t10  vbench 0  bench_reg
Xrb6_t11  b6_t11_b  b6_t11  vbench 0  bench_reg
Xrb6_t12  b6_t12_b  b6_t12  vbench 0  bench_reg
Xrb6_t13  b6_t13_b  b6_t13  vbench 0  bench_reg
Xrb6_t14  b6_t14_b  b6_t14  vbench 0  bench_reg
Xrb6_t15  b6_t15_b  b6_t15  vbench 0  bench_reg
Xrb6_hi   vbench_n  b6_hi   vbench 0  bench_reg
Xrb6_lo   vbench    b6_lo   vbench 0  bench_reg
Xpi6      ip in qp qn  b6_hi b6_hi b6_hi b6_hi b6_hi b6_hi b6_hi b6_hi b6_t8 b6_t9 b6_t10 b6_t11 b6_t12 b6_t13 b6_t14 b6_t15  b6_hi b6_lo  p6p p6n  vpi 0  clk_pi
Xc2c6     p6p p6n  ck6 ckb6  vpi 0  clk_c2c
Xslc6d0   data_p data_n thr thr  ck6   s6q0 s6b0  vslc 0  rx_slicer
Xslc6e0   data_n data_p thr thr  ck6   s6q1 s6b1  vslc 0  rx_slicer
Xslc6d1   data_p data_n thr thr  ckb6  s6q2 s6b2  vslc 0  rx_slicer
Xslc6e1   data_n data_p thr thr  ckb6  s6q3 s6b3  vslc 0  rx_slicer
Cdes60    s6q0  0  1f
Cdes61    s6q1  0  1f
Cdes62    s6q2  0  1f
Cdes63    s6q3  0  1f
Xdiv6e    ckb6  ck6   d6e d6eb  vdes 0  clk_div
Xrt6      d6e   ck6   ckb6  d6o d6ob  vdes 0  clk_retime
Cdiv6e    d6e   0  1f
Cdiv6eb   d6eb  0  1f
Cdiv6o    d6o   0  1f
Cdiv6ob   d6ob  0  1f

* ---------------------------------------------------------------------------
* Interpolator 7, codes 56 to 64
* ---------------------------------------------------------------------------
Bb7_t0    b7_t0_b   0  V = {vdd} * rise(write(7,8))
Bb7_t1    b7_t1_b   0  V = {vdd} * rise(write(7,7))
Bb7_t2    b7_t2_b   0  V = {vdd} * rise(write(7,6))
Bb7_t3    b7_t3_b   0  V = {vdd} * rise(write(7,5))
Bb7_t4    b7_t4_b   0  V = {vdd} * rise(write(7,4))
Bb7_t5    b7_t5_b   0  V = {vdd} * rise(write(7,3))
Bb7_t6    b7_t6_b   0  V = {vdd} * rise(write(7,2))
Bb7_t7    b7_t7_b   0  V = {vdd} * rise(write(7,1))
Xrb7_t0   b7_t0_b   b7_t0   vbench 0  bench_reg
Xrb7_t1   b7_t1_b   b7_t1   vbench 0  bench_reg
Xrb7_t2   b7_t2_b   b7_t2   vbench 0  bench_reg
Xrb7_t3   b7_t3_b   b7_t3   vbench 0  bench_reg
Xrb7_t4   b7_t4_b   b7_t4   vbench 0  bench_reg
Xrb7_t5   b7_t5_b   b7_t5   vbench 0  bench_reg
Xrb7_t6   b7_t6_b   b7_t6   vbench 0  bench_reg
Xrb7_t7   b7_t7_b   b7_t7   vbench 0  bench_reg
Xrb7_hi   vbench_n  b7_hi   vbench 0  bench_reg
Xrb7_lo   vbench    b7_lo   vbench 0  bench_reg
Xpi7      ip in qp qn  b7_t0 b7_t1 b7_t2 b7_t3 b7_t4 b7_t5 b7_t6 b7_t7 b7_lo b7_lo b7_lo b7_lo b7_lo b7_lo b7_lo b7_lo  b7_hi b7_lo  p7p p7n  vpi 0  clk_pi
Xc2c7     p7p p7n  ck7 ckb7  vpi 0  clk_c2c
Xslc7d0   data_p data_n thr thr  ck7   s7q0 s7b0  vslc 0  rx_slicer
Xslc7e0   data_n data_p thr thr  ck7   s7q1 s7b1  vslc 0  rx_slicer
Xslc7d1   data_p data_n thr thr  ckb7  s7q2 s7b2  vslc 0  rx_slicer
Xslc7e1   data_n data_p thr thr  ckb7  s7q3 s7b3  vslc 0  rx_slicer
Cdes70    s7q0  0  1f
Cdes71    s7q1  0  1f
Cdes72    s7q2  0  1f
Cdes73    s7q3  0  1f
Xdiv7e    ckb7  ck7   d7e d7eb  vdes 0  clk_div
Xrt7      d7e   ck7   ckb7  d7o d7ob  vdes 0  clk_retime
Cdiv7e    d7e   0  1f
Cdiv7eb   d7eb  0  1f
Cdiv7o    d7o   0  1f
Cdiv7ob   d7ob  0  1f

* the first measured edge, read back in the control section
Vfirst    first_ref  0  {first}

.tran 2p {first + 1250p}

* The operating point fails at ss (every node NaN) without a shunt on every
* node, and 1e12 is not enough. With no .ic on the converters and dividers,
* ss_lr also fails at 1e9, so the shunt is 1e8 as in the lane decks. KLU
* finds the operating point in a quarter of the time that the default solver
* takes.
.option rshunt=1e8
.option klu

.control
run
let first = v(first_ref)[0]

* ---------------------------------------------------------------------------
* Phase of every state
* ---------------------------------------------------------------------------
* State k of interpolator b is element 9 b + k. Its edge is the first CK rise
* after the interpolator output's first rising zero crossing that comes 40 ps
* or more after the write. The search is tied to the interpolator output,
* because the converter's delay spans 22 to 75 ps over the corners, and a
* search opened at a fixed time ahead of CK caught a neighbouring state's edge
* at ss.
let period = 125e-12
let origin = 100e-12
let vmid = v(vdd)[0] / 2
let phase = vector(72)
let lead = vector(72)
let missing = 0
foreach b 0 1 2 3 4 5 6 7
  let dpi = v(p{$b}p) - v(p{$b}n)
  let k = 0
  while k < 9
    let written = first - 115e-12 + $b * 15.625e-12 + k * 126.953e-12
    let from = written + 40e-12
    let tpi = -1
    let tck = -1
    meas tran tpi when dpi=0 rise=1 from=$&from
    if tpi > 0
      meas tran tck when v(ck$b)=$&vmid rise=1 from=$&tpi
    end
    if tpi < 0
      let missing = missing + 1
    end
    if tck < 0
      let missing = missing + 1
    end
    if tck - tpi > period
      let missing = missing + 1
    end
    let lead[9 * $b + k] = tpi - written
    let offset = tck - origin
    let phase[9 * $b + k] = offset - floor(offset / period) * period
    let k = k + 1
  end
end

* Every even divider must have crossed mid-rail three times before its first
* state, so that no state is read while a divider still rests there. The
* dividers start with no .ic, and at ss some rest at mid-rail for up to 1 ns.
let idle = 0
foreach b 0 1 2 3 4 5 6 7
  let opens = first - 75e-12 + $b * 15.625e-12
  let tdiv = -1
  meas tran tdiv when v(d{$b}e)=$&vmid cross=3
  if tdiv < 0
    let idle = idle + 1
  end
  if tdiv > opens
    let idle = idle + 1
  end
end
if idle > 0
  echo "error: $&idle even dividers not running before their first state"
end

* ---------------------------------------------------------------------------
* Code steps
* ---------------------------------------------------------------------------
* Every step, the wrap from 63 to 0 included, is taken between two states of
* one interpolator.
let steps = vector(64)
let rising = 0
let falling = 0
let max_step = 0
let min_step = 1
let c = 0
while c < 64
  let a = c + floor(c / 8)
  let move = phase[a + 1] - phase[a]
  let move = move - floor(move / period + 0.5) * period
  let steps[c] = move
  if move > 0
    let rising = rising + 1
  end
  if move < 0
    let falling = falling + 1
  end
  if abs(move) > max_step
    let max_step = abs(move)
  end
  if abs(move) < min_step
    let min_step = abs(move)
  end
  let c = c + 1
end
let monotonic = 0
if rising = 64
  let monotonic = 1
end
if falling = 64
  let monotonic = 1
end

* A failed search keeps the old value, so a missing edge fails the table.
if missing > 0
  echo "error: $&missing slicer clock edges not found"
  let monotonic = 0
  let max_step = 1
end

* Code 8b + 8 is read twice, at the end of interpolator b and at the start
* of the next one. The difference holds the drift of the clock converters
* over eight states and any load change between the two.
let handover = 0
let b = 0
while b < 8
  let next = 9 * (b + 1)
  if b = 7
    let next = 0
  end
  let move = phase[9 * b + 8] - phase[next]
  let move = move - floor(move / period + 0.5) * period
  if abs(move) > handover
    let handover = abs(move)
  end
  let b = b + 1
end

* ---------------------------------------------------------------------------
* Path delay at code 0
* ---------------------------------------------------------------------------
* Each stage's crossing is searched from 30 ps before the one ahead of it,
* because the CR branch leads the amplifier and the interpolator adds almost
* no delay at code 0.
let damp = v(camp_p) - v(camp_n)
let dppf = v(ppf_ip) - v(ppf_in)
let dpin = v(ip) - v(in)
let dout = v(p0p) - v(p0n)
let start = origin + floor((first - origin) / period - 1) * period
let before = start - period
meas tran pad_tx_avg avg v(cpad_tx) from=$&before to=$&start
meas tran pad_rx_avg avg v(cpad_rx) from=$&before to=$&start
meas tran amp_avg avg damp from=$&before to=$&start
let from = start - 30e-12
meas tran tbuf when v(fc_in)=$&vmid rise=1 from=$&from
let from = tbuf - 30e-12
meas tran tpad_tx when v(cpad_tx)=$&pad_tx_avg rise=1 from=$&from
let from = tpad_tx - 30e-12
meas tran tpad_rx when v(cpad_rx)=$&pad_rx_avg rise=1 from=$&from
let from = tpad_rx - 30e-12
meas tran tamp when damp=$&amp_avg rise=1 from=$&from
let from = tamp - 30e-12
meas tran tppf when dppf=0 rise=1 from=$&from
let from = tppf - 30e-12
meas tran tpin when dpin=0 rise=1 from=$&from
let from = tpin - 30e-12
meas tran tout when dout=0 rise=1 from=$&from
let from = tout - 30e-12
meas tran tck0 when v(ck0)=$&vmid rise=1 from=$&from
let path_delay = tck0 - start
let tx_ps = (tpad_tx - start) * 1e12
let line_ps = (tpad_rx - tpad_tx) * 1e12
let amp_ps = (tamp - tpad_rx) * 1e12
let ppf_ps = (tppf - tamp) * 1e12
let lim_ps = (tpin - tppf) * 1e12
let pi_ps = (tout - tpin) * 1e12
let c2c_ps = (tck0 - tout) * 1e12

* ---------------------------------------------------------------------------
* Phase table
* ---------------------------------------------------------------------------
* Every code's delay is read from its own edge, and the turn is chosen
* nearest to the sum of the steps below it.
let turns = floor((path_delay - phase[0]) / period + 0.5)
let table = vector(64)
let table[0] = phase[0] + turns * period
let sum = table[0]
let c = 1
while c < 64
  let sum = sum + steps[c - 1]
  let own = phase[c + floor(c / 8)]
  let table[c] = own + floor((sum - own) / period + 0.5) * period
  let c = c + 1
end
let turn = sum + steps[63] - table[0]

* ---------------------------------------------------------------------------
* Levels, edges and duty cycle
* ---------------------------------------------------------------------------
let window = start - 2 * period
let dqpin = v(qp) - v(qn)
let dpq = v(ppf_qp) - v(ppf_qn)
meas tran amp_pp pp damp from=$&window to=$&start
meas tran ppf_i_pp pp dppf from=$&window to=$&start
meas tran ppf_q_pp pp dpq from=$&window to=$&start
meas tran pin_i_pp pp dpin from=$&window to=$&start
meas tran pin_q_pp pp dqpin from=$&window to=$&start
meas tran pin_i_hi max dpin from=$&window to=$&start
meas tran pin_i_lo min dpin from=$&window to=$&start
meas tran pi_out_pp pp dout from=$&window to=$&start
meas tran lim_cm avg v(lim_ip) from=$&window to=$&start
meas tran pi_cm avg v(p0p) from=$&window to=$&start
let v10 = pin_i_lo + 0.1 * (pin_i_hi - pin_i_lo)
let v90 = pin_i_lo + 0.9 * (pin_i_hi - pin_i_lo)
meas tran t10 when dpin=$&v10 rise=1 from=$&window
meas tran t90 when dpin=$&v90 rise=1 from=$&t10
let rise_ps = (t90 - t10) * 1e12

let stop = first + 1120e-12

* duty cycle of every interpolator at its first code
let duty_low = 100
let duty_high = 0
foreach b 0 1 2 3 4 5 6 7
  let from = first - 55e-12 + $b * 15.625e-12
  meas tran ck_rise when v(ck$b)=$&vmid rise=1 from=$&from
  meas tran ck_fall when v(ck$b)=$&vmid fall=1 from=$&ck_rise
  meas tran ckb_fall when v(ckb$b)=$&vmid fall=1 from=$&from
  meas tran ckb_rise when v(ckb$b)=$&vmid rise=1 from=$&ckb_fall
  let duty_ck = (ck_fall - ck_rise) / period * 100
  let duty_ckb = 100 - (ckb_rise - ckb_fall) / period * 100
  if duty_ck < duty_low
    let duty_low = duty_ck
  end
  if duty_ckb < duty_low
    let duty_low = duty_ckb
  end
  if duty_ck > duty_high
    let duty_high = duty_ck
  end
  if duty_ckb > duty_high
    let duty_high = duty_ckb
  end
end

* lowest drain of the first and last current unit of every interpolator,
* read in state 4 away from the writes
let unit_drain = 1
foreach b 0 1 2 3 4 5 6 7
  let from = first + $b * 15.625e-12 + 4 * 126.953e-12 - 80e-12
  let to = from + 90e-12
  meas tran drain min v(xpi{$b}.u0) from=$&from to=$&to
  if drain < unit_drain
    let unit_drain = drain
  end
  meas tran drain min v(xpi{$b}.u15) from=$&from to=$&to
  if drain < unit_drain
    let unit_drain = drain
  end
end

* ---------------------------------------------------------------------------
* Supply power
* ---------------------------------------------------------------------------
* vclk feeds the driver, termination, amplifier copy and both limiters, and
* vpi the eight interpolators with their converters.
meas tran i_clk avg i(vclk) from=$&first to=$&stop
meas tran i_pi avg i(vpi) from=$&first to=$&stop
let clk_mw = -i_clk * v(vdd)[0] * 1e3
let pi_mw = -i_pi * v(vdd)[0] / 8 * 1e3

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let max_step_ps = max_step * 1e12
let min_step_ps = min_step * 1e12
let turn_ps = turn * 1e12
let handover_ps = handover * 1e12
let path_delay_ps = path_delay * 1e12
let amp_mv = amp_pp * 1e3
let ppf_i_mv = ppf_i_pp * 1e3
let ppf_q_mv = ppf_q_pp * 1e3
let pin_i_mv = pin_i_pp * 1e3
let pin_q_mv = pin_q_pp * 1e3
let pi_out_mv = pi_out_pp * 1e3
let lim_cm_mv = lim_cm * 1e3
let pi_cm_mv = pi_cm * 1e3
let unit_drain_mv = unit_drain * 1e3
let lead_min_ps = vecmin(lead) * 1e12
let lead_max_ps = vecmax(lead) * 1e12
echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "turn_ps = $&turn_ps"
echo "handover_ps = $&handover_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "tx_delay_ps = $&tx_ps"
echo "line_delay_ps = $&line_ps"
echo "amp_delay_ps = $&amp_ps"
echo "ppf_delay_ps = $&ppf_ps"
echo "lim_delay_ps = $&lim_ps"
echo "pi_delay_ps = $&pi_ps"
echo "c2c_delay_ps = $&c2c_ps"
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "pin_rise_ps = $&rise_ps"
echo "amp_pp_mv = $&amp_mv"
echo "ppf_i_pp_mv = $&ppf_i_mv"
echo "ppf_q_pp_mv = $&ppf_q_mv"
echo "pin_i_pp_mv = $&pin_i_mv"
echo "pin_q_pp_mv = $&pin_q_mv"
echo "pi_out_pp_mv = $&pi_out_mv"
echo "lim_cm_mv = $&lim_cm_mv"
echo "pi_cm_mv = $&pi_cm_mv"
echo "unit_drain_mv = $&unit_drain_mv"
echo "write_lead_min_ps = $&lead_min_ps"
echo "write_lead_max_ps = $&lead_max_ps"
echo "clk_chain_mw = $&clk_mw"
echo "pi_c2c_mw = $&pi_mw"

* ---------------------------------------------------------------------------
* Phase table for the model
* ---------------------------------------------------------------------------
let delay_ps = table * 1e12
let step_ps = steps * 1e12
setplot new
let code = vector(64)
let delay_ps = tran1.delay_ps
let step_ps = tran1.step_ps
setscale code
set wr_singlescale
set wr_vecnames
wrdata interp_phase.txt delay_ps step_ps
.endc
.end
