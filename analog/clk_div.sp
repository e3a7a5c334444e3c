* ---------------------------------------------------------------------------
* clk_div.sp : static master-slave divide-by-two
* ---------------------------------------------------------------------------
.subckt clk_div ck ckb q qb vdd vss

* A noise-free transient can leave the loop at mid-rail for up to 1 ns at ss, so
* benches read the dividers only after they are seen to toggle.

* master latch, open while ck is low
Nminn   sk   ckb  m    vss  nmos_lvt l=20n nfin=1   ; TG into m, sized with slave TG
Nminp   sk   ck   m    vdd  pmos_lvt l=20n nfin=1   ; TG into m
Nmfwn   mb   m    vss  vss  nmos_lvt l=20n nfin=2   ; drives slave TG and own keeper
Nmfwp   mb   m    vdd  vdd  pmos_lvt l=20n nfin=2   ; drives slave TG and own keeper
Nmkpn   mk   mb   vss  vss  nmos_lvt l=20n nfin=1   ; keeper, only holds m
Nmkpp   mk   mb   vdd  vdd  pmos_lvt l=20n nfin=1   ; keeper
Nmfbn   mk   ck   m    vss  nmos_lvt l=20n nfin=1   ; keeper TG
Nmfbp   mk   ckb  m    vdd  pmos_lvt l=20n nfin=1   ; keeper TG

* slave latch, open while ck is high
Nsinn   mb   ck   s    vss  nmos_lvt l=20n nfin=2   ; TG into s, s also loads qb buffer
Nsinp   mb   ckb  s    vdd  pmos_lvt l=20n nfin=2   ; TG into s
Nsfwn   sb   s    vss  vss  nmos_lvt l=20n nfin=2   ; drives q buffer
Nsfwp   sb   s    vdd  vdd  pmos_lvt l=20n nfin=2   ; drives q buffer
Nskpn   sk   sb   vss  vss  nmos_lvt l=20n nfin=1   ; keeper and master feedback
Nskpp   sk   sb   vdd  vdd  pmos_lvt l=20n nfin=1   ; keeper and master feedback
Nsfbn   sk   ckb  s    vss  nmos_lvt l=20n nfin=1   ; keeper TG
Nsfbp   sk   ck   s    vdd  pmos_lvt l=20n nfin=1   ; keeper TG

* output buffers
Nqon    q    sb   vss  vss  nmos_lvt l=20n nfin=4   ; 5.6 fF of rx_word buffers on ck05, 16 x 6 fins at 58 aF (delay tt lvt)
Nqop    q    sb   vdd  vdd  pmos_lvt l=20n nfin=4   ; 5.6 fF of rx_word buffers on ck05
Nqbon   qb   s    vss  vss  nmos_lvt l=20n nfin=4   ; as q
Nqbop   qb   s    vdd  vdd  pmos_lvt l=20n nfin=4   ; as q

* wire load
Cm      m    vss  {0.15f*wscale}
Cmb     mb   vss  {0.15f*wscale}
Cmk     mk   vss  {0.15f*wscale}
Cs      s    vss  {0.15f*wscale}
Csb     sb   vss  {0.15f*wscale}
Csk     sk   vss  {0.15f*wscale}
Cq      q    vss  {0.15f*wscale}
Cqb     qb   vss  {0.15f*wscale}

.ends clk_div
