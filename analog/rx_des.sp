* ---------------------------------------------------------------------------
* rx_des.sp : 1:4 latch deserialiser behind one slicer
* ---------------------------------------------------------------------------
.subckt rx_des d db ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* ---------------------------------------------------------------------------
* First rank on ck4
* ---------------------------------------------------------------------------
* The first rank runs on c4 and c4b, two inverters behind the pins. The delay moves its
* aperture, which sits about 10 ps ahead of a bare ck4 edge, to the middle of the slicer's
* valid window.
Nk4n     k4    ck4   vss   vss  nmos_lvt l=20n nfin=1   ; first half of the aperture delay, FO1 2.4 ps (delay tt lvt)
Nk4p     k4    ck4   vdd   vdd  pmos_lvt l=20n nfin=1   ; first half of the aperture delay
Nc4n     c4    k4    vss   vss  nmos_lvt l=20n nfin=1   ; six TG gates, second half of the delay, FO4 9.3 ps with wire (delay tt lvt)
Nc4p     c4    k4    vdd   vdd  pmos_lvt l=20n nfin=1   ; six TG gates, second half of the delay
Nk4bn    k4b   ck4b  vss   vss  nmos_lvt l=20n nfin=1   ; as k4
Nk4bp    k4b   ck4b  vdd   vdd  pmos_lvt l=20n nfin=1   ; as k4
Nc4bn    c4b   k4b   vss   vss  nmos_lvt l=20n nfin=1   ; as c4
Nc4bp    c4b   k4b   vdd   vdd  pmos_lvt l=20n nfin=1   ; as c4

* bit on ck4 rise
Neinn    d     c4b   e     vss  nmos_lvt l=20n nfin=1   ; min TG, light slicer load
Neinp    d     c4    e     vdd  pmos_lvt l=20n nfin=1   ; min TG, light slicer load
Nefwn    eb    e     vss   vss  nmos_lvt l=20n nfin=2   ; two TGs and keeper
Nefwp    eb    e     vdd   vdd  pmos_lvt l=20n nfin=2   ; two TGs and keeper
Nekpn    ek    eb    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nekpp    ek    eb    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nefbn    ek    c4    e     vss  nmos_lvt l=20n nfin=1   ; min keeper
Nefbp    ek    c4b   e     vdd  pmos_lvt l=20n nfin=1   ; min keeper

* bit on ck4 fall, from db to balance the slicer load
Noinn    db    c4    o     vss  nmos_lvt l=20n nfin=1   ; min TG, light slicer load
Noinp    db    c4b   o     vdd  pmos_lvt l=20n nfin=1   ; min TG, light slicer load
Nofwn    ob    o     vss   vss  nmos_lvt l=20n nfin=1   ; min, one TG load
Nofwp    ob    o     vdd   vdd  pmos_lvt l=20n nfin=1   ; min, one TG load
Nokpn    ok    ob    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nokpp    ok    ob    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nofbn    ok    c4b   o     vss  nmos_lvt l=20n nfin=1   ; min keeper
Nofbp    ok    c4    o     vdd  pmos_lvt l=20n nfin=1   ; min keeper

* odd bit moved to ck4 rise
Nrinn    ob    c4b   r     vss  nmos_lvt l=20n nfin=1   ; min TG
Nrinp    ob    c4    r     vdd  pmos_lvt l=20n nfin=1   ; min TG
Nrfwn    rb    r     vss   vss  nmos_lvt l=20n nfin=2   ; two TGs and keeper
Nrfwp    rb    r     vdd   vdd  pmos_lvt l=20n nfin=2   ; two TGs and keeper
Nrkpn    rk    rb    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nrkpp    rk    rb    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nrfbn    rk    c4    r     vss  nmos_lvt l=20n nfin=1   ; min keeper
Nrfbp    rk    c4b   r     vdd  pmos_lvt l=20n nfin=1   ; min keeper

* ---------------------------------------------------------------------------
* Second rank on ck2
* ---------------------------------------------------------------------------
* Every ck2 edge must fall between a ck4 rise and the next ck4 fall. The odd pair can
* therefore share ck2 from the even divider when its own ck4 leads by 62.5 ps.

* early pair, closes on ck2 rise
Na0inn   rb    ck2b  a0    vss  nmos_lvt l=20n nfin=1   ; min TG
Na0inp   rb    ck2   a0    vdd  pmos_lvt l=20n nfin=1   ; min TG
Na0fwn   a0b   a0    vss   vss  nmos_lvt l=20n nfin=1   ; own keeper only
Na0fwp   a0b   a0    vdd   vdd  pmos_lvt l=20n nfin=1   ; own keeper only
Na0kpn   a0k   a0b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Na0kpp   a0k   a0b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na0fbn   a0k   ck2   a0    vss  nmos_lvt l=20n nfin=1   ; min keeper
Na0fbp   a0k   ck2b  a0    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na1inn   eb    ck2b  a1    vss  nmos_lvt l=20n nfin=1   ; min TG
Na1inp   eb    ck2   a1    vdd  pmos_lvt l=20n nfin=1   ; min TG
Na1fwn   a1b   a1    vss   vss  nmos_lvt l=20n nfin=1   ; own keeper only
Na1fwp   a1b   a1    vdd   vdd  pmos_lvt l=20n nfin=1   ; own keeper only
Na1kpn   a1k   a1b   vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Na1kpp   a1k   a1b   vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Na1fbn   a1k   ck2   a1    vss  nmos_lvt l=20n nfin=1   ; min keeper
Na1fbp   a1k   ck2b  a1    vdd  pmos_lvt l=20n nfin=1   ; min keeper

* output latches, open while ck2 is high
Nb0inn   a0k   ck2   b0    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb0inp   a0k   ck2b  b0    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb0fwn   q0    b0    vss   vss  nmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb0fwp   q0    b0    vdd   vdd  pmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb0kpn   b0k   q0    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb0kpp   b0k   q0    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb0fbn   b0k   ck2b  b0    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb0fbp   b0k   ck2   b0    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb1inn   a1k   ck2   b1    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb1inp   a1k   ck2b  b1    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb1fwn   q1    b1    vss   vss  nmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb1fwp   q1    b1    vdd   vdd  pmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb1kpn   b1k   q1    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb1kpp   b1k   q1    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb1fbn   b1k   ck2b  b1    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb1fbp   b1k   ck2   b1    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb2inn   rb    ck2   b2    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb2inp   rb    ck2b  b2    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb2fwn   q2    b2    vss   vss  nmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb2fwp   q2    b2    vdd   vdd  pmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb2kpn   b2k   q2    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb2kpp   b2k   q2    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb2fbn   b2k   ck2b  b2    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb2fbp   b2k   ck2   b2    vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb3inn   eb    ck2   b3    vss  nmos_lvt l=20n nfin=1   ; min TG
Nb3inp   eb    ck2b  b3    vdd  pmos_lvt l=20n nfin=1   ; min TG
Nb3fwn   q3    b3    vss   vss  nmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb3fwp   q3    b3    vdd   vdd  pmos_lvt l=20n nfin=2   ; rx_word input and keeper
Nb3kpn   b3k   q3    vss   vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb3kpp   b3k   q3    vdd   vdd  pmos_lvt l=20n nfin=1   ; min keeper
Nb3fbn   b3k   ck2b  b3    vss  nmos_lvt l=20n nfin=1   ; min keeper
Nb3fbp   b3k   ck2   b3    vdd  pmos_lvt l=20n nfin=1   ; min keeper

* wire load
Ck4      k4    vss  {0.15f*wscale}
Ck4b     k4b   vss  {0.15f*wscale}
Cc4      c4    vss  {0.15f*wscale}
Cc4b     c4b   vss  {0.15f*wscale}
Ce       e     vss  {0.15f*wscale}
Ceb      eb    vss  {0.15f*wscale}
Cek      ek    vss  {0.15f*wscale}
Co       o     vss  {0.15f*wscale}
Cob      ob    vss  {0.15f*wscale}
Cok      ok    vss  {0.15f*wscale}
Cr       r     vss  {0.15f*wscale}
Crb      rb    vss  {0.15f*wscale}
Crk      rk    vss  {0.15f*wscale}
Ca0      a0    vss  {0.15f*wscale}
Ca0b     a0b   vss  {0.15f*wscale}
Ca0k     a0k   vss  {0.15f*wscale}
Ca1      a1    vss  {0.15f*wscale}
Ca1b     a1b   vss  {0.15f*wscale}
Ca1k     a1k   vss  {0.15f*wscale}
Cb0      b0    vss  {0.15f*wscale}
Cb0k     b0k   vss  {0.15f*wscale}
Cb1      b1    vss  {0.15f*wscale}
Cb1k     b1k   vss  {0.15f*wscale}
Cb2      b2    vss  {0.15f*wscale}
Cb2k     b2k   vss  {0.15f*wscale}
Cb3      b3    vss  {0.15f*wscale}
Cb3k     b3k   vss  {0.15f*wscale}
Cq0      q0    vss  {0.15f*wscale}
Cq1      q1    vss  {0.15f*wscale}
Cq2      q2    vss  {0.15f*wscale}
Cq3      q3    vss  {0.15f*wscale}

.ends rx_des
