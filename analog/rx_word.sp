* ---------------------------------------------------------------------------
* rx_word.sp : 1:4 word register, 2 Gb/s to 500 Mb/s
* ---------------------------------------------------------------------------
.subckt rx_word d ck1 ck05 q0 q1 q2 q3 vdd vss

* ---------------------------------------------------------------------------
* Local clock buffers
* ---------------------------------------------------------------------------
* The pins see one small inverter each, so a divider can drive all sixteen copies.
Nc1bn    c1b   ck1   vss   vss  nmos_lvt l=20n nfin=2   ; four TG gates and c1, pin load 0.23 fF (delay tt lvt)
Nc1bp    c1b   ck1   vdd   vdd  pmos_lvt l=20n nfin=2   ; four TG gates and c1
Nc1n     c1    c1b   vss   vss  nmos_lvt l=20n nfin=2   ; four TG gates
Nc1p     c1    c1b   vdd   vdd  pmos_lvt l=20n nfin=2   ; four TG gates
Nc5bn    c5b   ck05  vss   vss  nmos_lvt l=20n nfin=3   ; twenty TG gates and c5, pin load 0.35 fF at 58 aF/fin (delay tt lvt)
Nc5bp    c5b   ck05  vdd   vdd  pmos_lvt l=20n nfin=3   ; twenty TG gates and c5
Nc5n     c5    c5b   vss   vss  nmos_lvt l=20n nfin=3   ; twenty TG gates
Nc5p     c5    c5b   vdd   vdd  pmos_lvt l=20n nfin=3   ; twenty TG gates

* ---------------------------------------------------------------------------
* First rank on ck1
* ---------------------------------------------------------------------------
* bit on ck1 fall
Nvinn    d     c1    v     vss  nmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Nvinp    d     c1b   v     vdd  pmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Nvfwn    vb    v     vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nvfwp    vb    v     vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nvkpn    vk    vb    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nvkpp    vk    vb    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nvfbn    vk    c1b   v     vss  nmos_lvt l=20n nfin=1   ; min keeper
Nvfbp    vk    c1    v     vdd  pmos_lvt l=20n nfin=1   ; min keeper

* same bit moved to ck1 rise
Nwinn    vb    c1b   w     vss  nmos_lvt l=20n nfin=1   ; min TG
Nwinp    vb    c1    w     vdd  pmos_lvt l=20n nfin=1   ; min TG
Nwfwn    wb    w     vss   vss  nmos_lvt l=20n nfin=1   ; two TGs, 1 ns to settle
Nwfwp    wb    w     vdd   vdd  pmos_lvt l=20n nfin=1   ; two TGs, 1 ns to settle
Nwkpn    wk    wb    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nwkpp    wk    wb    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nwfbn    wk    c1    w     vss  nmos_lvt l=20n nfin=1   ; min keeper
Nwfbp    wk    c1b   w     vdd  pmos_lvt l=20n nfin=1   ; min keeper

* ---------------------------------------------------------------------------
* Second rank on ck05
* ---------------------------------------------------------------------------
* a1 and b3 take d straight on the ck05 edges, which must come from a divider
* clocked on the rise of this ck1.

* early pair, closes on ck05 rise
Na0inn   wb    c5b   a0    vss  nmos_lvt l=20n nfin=1   ; min TG
Na0inp   wb    c5    a0    vdd  pmos_lvt l=20n nfin=1   ; min TG
Na0fwn   a0b   a0    vss   vss  nmos_lvt l=20n nfin=1   ; own keeper only
Na0fwp   a0b   a0    vdd   vdd  pmos_lvt l=20n nfin=1   ; own keeper only
Na0kpn   a0k   a0b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Na0kpp   a0k   a0b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na0fbn   a0k   c5    a0    vss  nmos_lvt l=20n nfin=1   ; min keeper
Na0fbp   a0k   c5b   a0    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na1inn   d     c5b   a1    vss  nmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Na1inp   d     c5    a1    vdd  pmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Na1fwn   a1b   a1    vss   vss  nmos_lvt l=20n nfin=1   ; own keeper only
Na1fwp   a1b   a1    vdd   vdd  pmos_lvt l=20n nfin=1   ; own keeper only
Na1kpn   a1k   a1b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Na1kpp   a1k   a1b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na1fbn   a1k   c5    a1    vss  nmos_lvt l=20n nfin=1   ; min keeper
Na1fbp   a1k   c5b   a1    vdd  pmos_lvt l=20n nfin=1   ; min keeper

* late pair and early pair, close on ck05 fall
Nb0inn   a0k   c5    b0    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb0inp   a0k   c5b   b0    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb0fwn   b0b   b0    vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nb0fwp   b0b   b0    vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nb0kpn   b0k   b0b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb0kpp   b0k   b0b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb0fbn   b0k   c5b   b0    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb0fbp   b0k   c5    b0    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb1inn   a1k   c5    b1    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb1inp   a1k   c5b   b1    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb1fwn   b1b   b1    vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nb1fwp   b1b   b1    vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nb1kpn   b1k   b1b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb1kpp   b1k   b1b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb1fbn   b1k   c5b   b1    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb1fbp   b1k   c5    b1    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb2inn   wb    c5    b2    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb2inp   wb    c5b   b2    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb2fwn   b2b   b2    vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nb2fwp   b2b   b2    vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nb2kpn   b2k   b2b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb2kpp   b2k   b2b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb2fbn   b2k   c5b   b2    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb2fbp   b2k   c5    b2    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb3inn   d     c5    b3    vss  nmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Nb3inp   d     c5b   b3    vdd  pmos_lvt l=20n nfin=1   ; min TG, light rx_des load
Nb3fwn   b3b   b3    vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nb3fwp   b3b   b3    vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nb3kpn   b3k   b3b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb3kpp   b3k   b3b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb3fbn   b3k   c5b   b3    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb3fbp   b3k   c5    b3    vdd  pmos_lvt l=20n nfin=1   ; min keeper

* ---------------------------------------------------------------------------
* Word outputs, open while ck05 is low
* ---------------------------------------------------------------------------
No0inn   b0b   c5b   o0    vss  nmos_lvt l=20n nfin=1   ; min TG
No0inp   b0b   c5    o0    vdd  pmos_lvt l=20n nfin=1   ; min TG
No0fwn   q0    o0    vss   vss  nmos_lvt l=20n nfin=1   ; one logic input
No0fwp   q0    o0    vdd   vdd  pmos_lvt l=20n nfin=1   ; one logic input
No0kpn   o0k   q0    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
No0kpp   o0k   q0    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
No0fbn   o0k   c5    o0    vss  nmos_lvt l=20n nfin=1   ; min keeper
No0fbp   o0k   c5b   o0    vdd  pmos_lvt l=20n nfin=1   ; min keeper
No1inn   b1b   c5b   o1    vss  nmos_lvt l=20n nfin=1   ; min TG
No1inp   b1b   c5    o1    vdd  pmos_lvt l=20n nfin=1   ; min TG
No1fwn   q1    o1    vss   vss  nmos_lvt l=20n nfin=1   ; one logic input
No1fwp   q1    o1    vdd   vdd  pmos_lvt l=20n nfin=1   ; one logic input
No1kpn   o1k   q1    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
No1kpp   o1k   q1    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
No1fbn   o1k   c5    o1    vss  nmos_lvt l=20n nfin=1   ; min keeper
No1fbp   o1k   c5b   o1    vdd  pmos_lvt l=20n nfin=1   ; min keeper
No2inn   b2b   c5b   o2    vss  nmos_lvt l=20n nfin=1   ; min TG
No2inp   b2b   c5    o2    vdd  pmos_lvt l=20n nfin=1   ; min TG
No2fwn   q2    o2    vss   vss  nmos_lvt l=20n nfin=1   ; one logic input
No2fwp   q2    o2    vdd   vdd  pmos_lvt l=20n nfin=1   ; one logic input
No2kpn   o2k   q2    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
No2kpp   o2k   q2    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
No2fbn   o2k   c5    o2    vss  nmos_lvt l=20n nfin=1   ; min keeper
No2fbp   o2k   c5b   o2    vdd  pmos_lvt l=20n nfin=1   ; min keeper
No3inn   b3b   c5b   o3    vss  nmos_lvt l=20n nfin=1   ; min TG
No3inp   b3b   c5    o3    vdd  pmos_lvt l=20n nfin=1   ; min TG
No3fwn   q3    o3    vss   vss  nmos_lvt l=20n nfin=1   ; one logic input
No3fwp   q3    o3    vdd   vdd  pmos_lvt l=20n nfin=1   ; one logic input
No3kpn   o3k   q3    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
No3kpp   o3k   q3    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
No3fbn   o3k   c5    o3    vss  nmos_lvt l=20n nfin=1   ; min keeper
No3fbp   o3k   c5b   o3    vdd  pmos_lvt l=20n nfin=1   ; min keeper

* wire load
Cc1b     c1b   vss  {0.15f*wscale}
Cc1      c1    vss  {0.15f*wscale}
Cc5b     c5b   vss  {0.15f*wscale}
Cc5      c5    vss  {0.15f*wscale}
Cv       v     vss  {0.15f*wscale}
Cvb      vb    vss  {0.15f*wscale}
Cvk      vk    vss  {0.15f*wscale}
Cw       w     vss  {0.15f*wscale}
Cwb      wb    vss  {0.15f*wscale}
Cwk      wk    vss  {0.15f*wscale}
Ca0      a0    vss  {0.15f*wscale}
Ca0b     a0b   vss  {0.15f*wscale}
Ca0k     a0k   vss  {0.15f*wscale}
Ca1      a1    vss  {0.15f*wscale}
Ca1b     a1b   vss  {0.15f*wscale}
Ca1k     a1k   vss  {0.15f*wscale}
Cb0      b0    vss  {0.15f*wscale}
Cb0b     b0b   vss  {0.15f*wscale}
Cb0k     b0k   vss  {0.15f*wscale}
Cb1      b1    vss  {0.15f*wscale}
Cb1b     b1b   vss  {0.15f*wscale}
Cb1k     b1k   vss  {0.15f*wscale}
Cb2      b2    vss  {0.15f*wscale}
Cb2b     b2b   vss  {0.15f*wscale}
Cb2k     b2k   vss  {0.15f*wscale}
Cb3      b3    vss  {0.15f*wscale}
Cb3b     b3b   vss  {0.15f*wscale}
Cb3k     b3k   vss  {0.15f*wscale}
Co0      o0    vss  {0.15f*wscale}
Cq0      q0    vss  {0.15f*wscale}
Co0k     o0k   vss  {0.15f*wscale}
Co1      o1    vss  {0.15f*wscale}
Cq1      q1    vss  {0.15f*wscale}
Co1k     o1k   vss  {0.15f*wscale}
Co2      o2    vss  {0.15f*wscale}
Cq2      q2    vss  {0.15f*wscale}
Co2k     o2k   vss  {0.15f*wscale}
Co3      o3    vss  {0.15f*wscale}
Cq3      q3    vss  {0.15f*wscale}
Co3k     o3k   vss  {0.15f*wscale}

.ends rx_word
