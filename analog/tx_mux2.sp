* ---------------------------------------------------------------------------
* tx_mux2.sp : 2:1 latch mux on a 2 GHz clock
* ---------------------------------------------------------------------------
.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* d0 inverter
Nd0_n     d0b     d0   vss     vss  nmos_lvt  l=20n  nfin=1   ; drives one tristate input
Nd0_p     d0b     d0   vdd     vdd  pmos_lvt  l=20n  nfin=1

* d1 latch, transparent while ck is high
* lat is dynamic for the 250 ps of ck low and floats at DC, so decks need a start aid.
Nlat_pa   lat_p   d1   vdd     vdd  pmos_lvt  l=20n  nfin=1   ; minimum, one tristate input load
Nlat_pb   lat     ckb  lat_p   vdd  pmos_lvt  l=20n  nfin=1
Nlat_nb   lat     ck   lat_n   vss  nmos_lvt  l=20n  nfin=1
Nlat_na   lat_n   d1   vss     vss  nmos_lvt  l=20n  nfin=1

* select d0 while ck is high
Nsel0_pa  sel0_p  d0b  vdd     vdd  pmos_lvt  l=20n  nfin=2   ; stack of two into the tx_mux4 leg gates, 0.29 fF (delay tt lvt)
Nsel0_pb  q       ckb  sel0_p  vdd  pmos_lvt  l=20n  nfin=2
Nsel0_nb  q       ck   sel0_n  vss  nmos_lvt  l=20n  nfin=2
Nsel0_na  sel0_n  d0b  vss     vss  nmos_lvt  l=20n  nfin=2

* select d1 while ck is low
Nsel1_pa  sel1_p  lat  vdd     vdd  pmos_lvt  l=20n  nfin=2
Nsel1_pb  q       ck   sel1_p  vdd  pmos_lvt  l=20n  nfin=2
Nsel1_nb  q       ckb  sel1_n  vss  nmos_lvt  l=20n  nfin=2
Nsel1_na  sel1_n  lat  vss     vss  nmos_lvt  l=20n  nfin=2

* local wire load
Cd0b     d0b     vss  {0.15f*wscale}
Clat     lat     vss  {0.15f*wscale}
Clat_p   lat_p   vss  {0.15f*wscale}
Clat_n   lat_n   vss  {0.15f*wscale}
Csel0_p  sel0_p  vss  {0.15f*wscale}
Csel0_n  sel0_n  vss  {0.15f*wscale}
Csel1_p  sel1_p  vss  {0.15f*wscale}
Csel1_n  sel1_n  vss  {0.15f*wscale}
Cq       q       vss  {0.15f*wscale}

.ends tx_mux2
