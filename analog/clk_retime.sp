* ---------------------------------------------------------------------------
* clk_retime.sp : static flip-flop retiming a clock on ck rise
* ---------------------------------------------------------------------------
.subckt clk_retime d ck ckb q qb vdd vss

* q takes the complement of d on the rising edge of ck, through the same
* stages as clk_div, so its clock-to-output matches the divider's. Fed from
* the divider on ckb, q is that divider's complement a half CK period later,
* and the order of the two 4 GHz clocks holds from the first cycle.

* master latch, open while ck is low
Nminn   d    ckb  m    vss  nmos_lvt l=20n nfin=1   ; light load on the divider output, master settles in 2 FO4
Nminp   d    ck   m    vdd  pmos_lvt l=20n nfin=1   ; as Nminn
Nmfwn   mb   m    vss  vss  nmos_lvt l=20n nfin=2   ; as the divider's master
Nmfwp   mb   m    vdd  vdd  pmos_lvt l=20n nfin=2   ; as the divider's master
Nmkpn   mk   mb   vss  vss  nmos_lvt l=20n nfin=1   ; keeper
Nmkpp   mk   mb   vdd  vdd  pmos_lvt l=20n nfin=1   ; keeper
Nmfbn   mk   ck   m    vss  nmos_lvt l=20n nfin=1   ; keeper TG
Nmfbp   mk   ckb  m    vdd  pmos_lvt l=20n nfin=1   ; keeper TG

* slave latch, open while ck is high
Nsinn   mb   ck   s    vss  nmos_lvt l=20n nfin=2   ; as the divider's slave, same clock-to-output
Nsinp   mb   ckb  s    vdd  pmos_lvt l=20n nfin=2   ; as Nsinn
Nsfwn   sb   s    vss  vss  nmos_lvt l=20n nfin=2   ; drives q buffer and keeper
Nsfwp   sb   s    vdd  vdd  pmos_lvt l=20n nfin=2   ; drives q buffer and keeper
Nskpn   sk   sb   vss  vss  nmos_lvt l=20n nfin=1   ; keeper
Nskpp   sk   sb   vdd  vdd  pmos_lvt l=20n nfin=1   ; keeper
Nsfbn   sk   ckb  s    vss  nmos_lvt l=20n nfin=1   ; keeper TG
Nsfbp   sk   ck   s    vdd  pmos_lvt l=20n nfin=1   ; keeper TG

* output buffers
Nqon    q    sb   vss  vss  nmos_lvt l=20n nfin=4   ; two rx_des clock inverters, as the divider's buffers
Nqop    q    sb   vdd  vdd  pmos_lvt l=20n nfin=4   ; as Nqon
Nqbon   qb   s    vss  vss  nmos_lvt l=20n nfin=4   ; as Nqon
Nqbop   qb   s    vdd  vdd  pmos_lvt l=20n nfin=4   ; as Nqon

* wire load
Cm      m    vss  {0.15f*wscale}
Cmb     mb   vss  {0.15f*wscale}
Cmk     mk   vss  {0.15f*wscale}
Cs      s    vss  {0.15f*wscale}
Csb     sb   vss  {0.15f*wscale}
Csk     sk   vss  {0.15f*wscale}
Cq      q    vss  {0.15f*wscale}
Cqb     qb   vss  {0.15f*wscale}

.ends clk_retime
