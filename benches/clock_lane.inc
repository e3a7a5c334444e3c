* ---------------------------------------------------------------------------
* clock_lane.inc : forwarded clock from source to the slicer clock pins
* ---------------------------------------------------------------------------
* Shared by the lane deck and the interpolator deck. The including deck gives
* the sources fc_src, ca_src and cb_src, the register inputs t0_b..t15_b, si_b
* and sq_b, and the supplies vclk, vpi, vload, vnbr and vbench.

* ---------------------------------------------------------------------------
* Forwarded clock: driver, line with switching neighbours, receiver copy
* ---------------------------------------------------------------------------
Xbfc      fc_src   fc_in   vbench 0  bench_buf
Xbca      ca_src   ca_in   vbench 0  bench_buf
Xbcb      cb_src   cb_in   vbench 0  bench_buf
Xdrv_c    fc_in   cen cen cen cen cen cen cen cen  cpad_tx  vclk 0  tx_drv
Xcen      vbench_n  cen  vbench 0  bench_reg nfin=8
Xdrv_ca   ca_in   ca_tx  vnbr 0  bench_nbr
Xdrv_cb   cb_in   cb_tx  vnbr 0  bench_nbr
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
* Interpolator of the bit and the seven others as load
* ---------------------------------------------------------------------------
Xpi       ip in qp qn  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15  si sq  pi_p pi_n  vpi 0  clk_pi
Xpil      ip in qp qn  vload 0  clk_pi_load copies=7
Xrt0      t0_b   t0   vbench 0  bench_reg
Xrt1      t1_b   t1   vbench 0  bench_reg
Xrt2      t2_b   t2   vbench 0  bench_reg
Xrt3      t3_b   t3   vbench 0  bench_reg
Xrt4      t4_b   t4   vbench 0  bench_reg
Xrt5      t5_b   t5   vbench 0  bench_reg
Xrt6      t6_b   t6   vbench 0  bench_reg
Xrt7      t7_b   t7   vbench 0  bench_reg
Xrt8      t8_b   t8   vbench 0  bench_reg
Xrt9      t9_b   t9   vbench 0  bench_reg
Xrt10     t10_b  t10  vbench 0  bench_reg
Xrt11     t11_b  t11  vbench 0  bench_reg
Xrt12     t12_b  t12  vbench 0  bench_reg
Xrt13     t13_b  t13  vbench 0  bench_reg
Xrt14     t14_b  t14  vbench 0  bench_reg
Xrt15     t15_b  t15  vbench 0  bench_reg
Xrsi      si_b   si   vbench 0  bench_reg
Xrsq      sq_b   sq   vbench 0  bench_reg

* ---------------------------------------------------------------------------
* Slicer clocks
* ---------------------------------------------------------------------------
Xc2c      pi_p pi_n  ck ckb  vpi 0  clk_c2c


* ---------------------------------------------------------------------------
* Interpolator load
* ---------------------------------------------------------------------------
* The input stage of clk_pi as the I and Q lines see it in the other bits,
* each at 8 units a phase and both signs positive, so that one pair of every
* phase conducts. An idle pair loads a line less than a conducting one. The
* copies share every node by symmetry, so one stage with each width, current
* and capacitance times copies stands for all of them. Static register
* lines are tied to the rails.
.subckt clk_pi_load ip in qp qn vdd vss copies=7
Rbias  vdd   vb    {30k*rscale/copies}
Nbias  vb    vb    vss   vss  nmos_lvt  l=20n nfin={3*copies}
Rlp    vdd   outp  {800*rscale/copies}
Rln    vdd   outn  {800*rscale/copies}
Cop    outp  vss   {24f*cscale*copies}
Con    outn  vss   {24f*cscale*copies}

* signed pairs
Nipa   outn  ip    sip   vss  nmos_slvt l=20n nfin={24*copies}
Nipb   outp  in    sip   vss  nmos_slvt l=20n nfin={24*copies}
Nima   outp  ip    sim   vss  nmos_slvt l=20n nfin={24*copies}
Nimb   outn  in    sim   vss  nmos_slvt l=20n nfin={24*copies}
Nqpa   outn  qp    sqp   vss  nmos_slvt l=20n nfin={24*copies}
Nqpb   outp  qn    sqp   vss  nmos_slvt l=20n nfin={24*copies}
Nqma   outp  qp    sqm   vss  nmos_slvt l=20n nfin={24*copies}
Nqmb   outn  qn    sqm   vss  nmos_slvt l=20n nfin={24*copies}

* sign switches
Nsip   sip   vdd   srci  vss  nmos_slvt l=20n nfin={48*copies}
Nsim   sim   vss   srci  vss  nmos_slvt l=20n nfin={48*copies}
Nsqp   sqp   vdd   srcq  vss  nmos_slvt l=20n nfin={48*copies}
Nsqm   sqm   vss   srcq  vss  nmos_slvt l=20n nfin={48*copies}

* eight units on each phase
Nui    ui    vb    vss   vss  nmos_lvt  l=20n nfin={48*copies}
Nsii   srci  vdd   ui    vss  nmos_slvt l=20n nfin={32*copies}
Nsqi   srcq  vss   ui    vss  nmos_slvt l=20n nfin={32*copies}
Nuq    uq    vb    vss   vss  nmos_lvt  l=20n nfin={48*copies}
Nsiq   srci  vss   uq    vss  nmos_slvt l=20n nfin={32*copies}
Nsqq   srcq  vdd   uq    vss  nmos_slvt l=20n nfin={32*copies}

* wire load
Cvb    vb    vss   {0.15f*wscale*copies}
Coutp  outp  vss   {0.15f*wscale*copies}
Coutn  outn  vss   {0.15f*wscale*copies}
Csip   sip   vss   {0.15f*wscale*copies}
Csim   sim   vss   {0.15f*wscale*copies}
Csqp   sqp   vss   {0.15f*wscale*copies}
Csqm   sqm   vss   {0.15f*wscale*copies}
Csrci  srci  vss   {0.15f*wscale*copies}
Csrcq  srcq  vss   {0.15f*wscale*copies}
Cui    ui    vss   {1.2f*wscale*copies}
Cuq    uq    vss   {1.2f*wscale*copies}
.ends clk_pi_load
