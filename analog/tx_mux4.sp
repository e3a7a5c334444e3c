* ---------------------------------------------------------------------------
* tx_mux4.sp : 4:1 mux on quarter-rate 4 GHz phases
* ---------------------------------------------------------------------------
.subckt tx_mux4 d0 d1 d2 d3 p0 p1 p2 p3 q vdd vss

* Leg i conducts while p(i) and p(i+3) are high, which is p(i) high and p(i+1) low.
* p(i+2) is the complement of p(i), so the legs need no local clock inverters.

* leg 0
Nleg0_pa  leg0_p1  d0   vdd      vdd  pmos_lvt  l=20n  nfin=3   ; stack of three into the shared node
Nleg0_pb  leg0_p2  p1   leg0_p1  vdd  pmos_lvt  l=20n  nfin=3
Nleg0_pc  mux      p2   leg0_p2  vdd  pmos_lvt  l=20n  nfin=3
Nleg0_nc  mux      p0   leg0_n2  vss  nmos_lvt  l=20n  nfin=2
Nleg0_nb  leg0_n2  p3   leg0_n1  vss  nmos_lvt  l=20n  nfin=2
Nleg0_na  leg0_n1  d0   vss      vss  nmos_lvt  l=20n  nfin=2

* leg 1
Nleg1_pa  leg1_p1  d1   vdd      vdd  pmos_lvt  l=20n  nfin=3
Nleg1_pb  leg1_p2  p2   leg1_p1  vdd  pmos_lvt  l=20n  nfin=3
Nleg1_pc  mux      p3   leg1_p2  vdd  pmos_lvt  l=20n  nfin=3
Nleg1_nc  mux      p1   leg1_n2  vss  nmos_lvt  l=20n  nfin=2
Nleg1_nb  leg1_n2  p0   leg1_n1  vss  nmos_lvt  l=20n  nfin=2
Nleg1_na  leg1_n1  d1   vss      vss  nmos_lvt  l=20n  nfin=2

* leg 2
Nleg2_pa  leg2_p1  d2   vdd      vdd  pmos_lvt  l=20n  nfin=3
Nleg2_pb  leg2_p2  p3   leg2_p1  vdd  pmos_lvt  l=20n  nfin=3
Nleg2_pc  mux      p0   leg2_p2  vdd  pmos_lvt  l=20n  nfin=3
Nleg2_nc  mux      p2   leg2_n2  vss  nmos_lvt  l=20n  nfin=2
Nleg2_nb  leg2_n2  p1   leg2_n1  vss  nmos_lvt  l=20n  nfin=2
Nleg2_na  leg2_n1  d2   vss      vss  nmos_lvt  l=20n  nfin=2

* leg 3
Nleg3_pa  leg3_p1  d3   vdd      vdd  pmos_lvt  l=20n  nfin=3
Nleg3_pb  leg3_p2  p0   leg3_p1  vdd  pmos_lvt  l=20n  nfin=3
Nleg3_pc  mux      p1   leg3_p2  vdd  pmos_lvt  l=20n  nfin=3
Nleg3_nc  mux      p3   leg3_n2  vss  nmos_lvt  l=20n  nfin=2
Nleg3_nb  leg3_n2  p2   leg3_n1  vss  nmos_lvt  l=20n  nfin=2
Nleg3_na  leg3_n1  d3   vss      vss  nmos_lvt  l=20n  nfin=2

* output inverter
Nout_n    q        mux  vss      vss  nmos_lvt  l=20n  nfin=2   ; tx_drv input is 3n + 4p fins, 0.41 fF (delay tt lvt)
Nout_p    q        mux  vdd      vdd  pmos_lvt  l=20n  nfin=3

* local wire load
Cmux      mux      vss  {0.15f*wscale}
Cq        q        vss  {0.15f*wscale}
Cleg0_p1  leg0_p1  vss  {0.15f*wscale}
Cleg0_p2  leg0_p2  vss  {0.15f*wscale}
Cleg0_n2  leg0_n2  vss  {0.15f*wscale}
Cleg0_n1  leg0_n1  vss  {0.15f*wscale}
Cleg1_p1  leg1_p1  vss  {0.15f*wscale}
Cleg1_p2  leg1_p2  vss  {0.15f*wscale}
Cleg1_n2  leg1_n2  vss  {0.15f*wscale}
Cleg1_n1  leg1_n1  vss  {0.15f*wscale}
Cleg2_p1  leg2_p1  vss  {0.15f*wscale}
Cleg2_p2  leg2_p2  vss  {0.15f*wscale}
Cleg2_n2  leg2_n2  vss  {0.15f*wscale}
Cleg2_n1  leg2_n1  vss  {0.15f*wscale}
Cleg3_p1  leg3_p1  vss  {0.15f*wscale}
Cleg3_p2  leg3_p2  vss  {0.15f*wscale}
Cleg3_n2  leg3_n2  vss  {0.15f*wscale}
Cleg3_n1  leg3_n1  vss  {0.15f*wscale}

.ends tx_mux4
