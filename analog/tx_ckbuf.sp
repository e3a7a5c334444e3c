* ---------------------------------------------------------------------------
* tx_ckbuf.sp : serialiser phase and clock drivers
* ---------------------------------------------------------------------------
.subckt tx_ckbuf p0_in p1_in p2_in p3_in ck0_in ckb0_in ck1_in ckb1_in ck2_in ckb2_in ck3_in ckb3_in p0 p1 p2 p3 ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3 vdd vss

* Every driver sees its mux pins at fanout 1, which gives 20 to 80% edges of
* 2.3 ps (ff) to 4.1 ps (ss) at the pins.

* 4 GHz quarter phases to tx_mux4
Np0_n     p0    p0_in   vss  vss  nmos_lvt  l=20n  nfin=4   ; 10 leg gate fins of tx_mux4, 0.58 fF at 58 aF a fin (delay tt lvt)
Np0_p     p0    p0_in   vdd  vdd  pmos_lvt  l=20n  nfin=6   ; 2:3 keeps FO4 rise and fall within 0.5 ps at every corner
Np1_n     p1    p1_in   vss  vss  nmos_lvt  l=20n  nfin=4   ; as Np0_n
Np1_p     p1    p1_in   vdd  vdd  pmos_lvt  l=20n  nfin=6   ; as Np0_p
Np2_n     p2    p2_in   vss  vss  nmos_lvt  l=20n  nfin=4   ; as Np0_n
Np2_p     p2    p2_in   vdd  vdd  pmos_lvt  l=20n  nfin=6   ; as Np0_p
Np3_n     p3    p3_in   vss  vss  nmos_lvt  l=20n  nfin=4   ; as Np0_n
Np3_p     p3    p3_in   vdd  vdd  pmos_lvt  l=20n  nfin=6   ; as Np0_p

* 2 GHz clock pairs to tx_mux2
Nck0_n    ck0   ck0_in  vss  vss  nmos_lvt  l=20n  nfin=2   ; 5 latch and select gate fins of tx_mux2, 0.29 fF
Nck0_p    ck0   ck0_in  vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nckb0_n   ckb0  ckb0_in vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nckb0_p   ckb0  ckb0_in vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nck1_n    ck1   ck1_in  vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nck1_p    ck1   ck1_in  vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nckb1_n   ckb1  ckb1_in vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nckb1_p   ckb1  ckb1_in vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nck2_n    ck2   ck2_in  vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nck2_p    ck2   ck2_in  vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nckb2_n   ckb2  ckb2_in vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nckb2_p   ckb2  ckb2_in vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nck3_n    ck3   ck3_in  vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nck3_p    ck3   ck3_in  vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p
Nckb3_n   ckb3  ckb3_in vss  vss  nmos_lvt  l=20n  nfin=2   ; as Nck0_n
Nckb3_p   ckb3  ckb3_in vdd  vdd  pmos_lvt  l=20n  nfin=3   ; as Np0_p

* local wire load
Cp0       p0    vss  {0.15f*wscale}
Cp1       p1    vss  {0.15f*wscale}
Cp2       p2    vss  {0.15f*wscale}
Cp3       p3    vss  {0.15f*wscale}
Cck0      ck0   vss  {0.15f*wscale}
Cckb0     ckb0  vss  {0.15f*wscale}
Cck1      ck1   vss  {0.15f*wscale}
Cckb1     ckb1  vss  {0.15f*wscale}
Cck2      ck2   vss  {0.15f*wscale}
Cckb2     ckb2  vss  {0.15f*wscale}
Cck3      ck3   vss  {0.15f*wscale}
Cckb3     ckb3  vss  {0.15f*wscale}

.ends tx_ckbuf
