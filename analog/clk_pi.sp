* ---------------------------------------------------------------------------
* clk_pi.sp : quadrature phase interpolator, 16 units and two signs
* ---------------------------------------------------------------------------
.subckt clk_pi ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq outp outn vdd vss

* bias
Rbias  vdd   vb    {30k*rscale}                       ; 12.5 uA reference
Nbias  vb    vb    vss   vss  nmos_lvt  l=20n nfin=3   ; diode, 4.2 uA a fin at gm/ID 15 for a low saturation voltage (gmid tt lvt)

* loads
Rlp    vdd   outp  {800*rscale}                       ; 0.32 V a side with 16 units of 25 uA, 0.44 V pk-pk at tt after Cop
Rln    vdd   outn  {800*rscale}
Cop    outp  vss   {24f*cscale}                       ; 19 ps with the load at tt, 12 ps at ff, smooths the sum of the two phases
Con    outn  vss   {24f*cscale}

* ---------------------------------------------------------------------------
* Signed pairs
* ---------------------------------------------------------------------------
* Each phase has a straight and a crossed pair on one current node. The sign
* switch picks the pair and only flips while the phase carries no current.
Nipa   outn  ip    sip   vss  nmos_slvt l=20n nfin=24  ; all 16 units, 17 uA a fin at tt, vgs 0.41 V, gm/ID near 6 (gmid tt slvt)
Nipb   outp  in    sip   vss  nmos_slvt l=20n nfin=24
Nima   outp  ip    sim   vss  nmos_slvt l=20n nfin=24
Nimb   outn  in    sim   vss  nmos_slvt l=20n nfin=24
Nqpa   outn  qp    sqp   vss  nmos_slvt l=20n nfin=24
Nqpb   outp  qn    sqp   vss  nmos_slvt l=20n nfin=24
Nqma   outp  qp    sqm   vss  nmos_slvt l=20n nfin=24
Nqmb   outn  qn    sqm   vss  nmos_slvt l=20n nfin=24

* sign switches
Nsip   sip   si    srci  vss  nmos_slvt l=20n nfin=48  ; half the former drop, its current halved with the units
Nsim   sim   sib   srci  vss  nmos_slvt l=20n nfin=48
Nsqp   sqp   sq    srcq  vss  nmos_slvt l=20n nfin=48
Nsqm   sqm   sqb   srcq  vss  nmos_slvt l=20n nfin=48
Nsin   sib   si    vss   vss  nmos_lvt  l=20n nfin=1
Nsip_p sib   si    vdd   vdd  pmos_lvt  l=20n nfin=1
Nsqn   sqb   sq    vss   vss  nmos_lvt  l=20n nfin=1
Nsqp_p sqb   sq    vdd   vdd  pmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Current units
* ---------------------------------------------------------------------------
* t high steers the unit from the I node to the Q node.
Nu0    u0    vb    vss   vss  nmos_lvt  l=20n nfin=6   ; mirrors the diode 2:1, 25 uA at gm/ID 15, saturated from about 0.1 V of drain (gmid tt lvt)
Nsi0   srci  tb0   u0    vss  nmos_slvt l=20n nfin=4   ; 6 uA a fin, a small drop above the unit
Nsq0   srcq  t0    u0    vss  nmos_slvt l=20n nfin=4
Ntn0   tb0   t0    vss   vss  nmos_lvt  l=20n nfin=1   ; static, minimum size
Ntp0   tb0   t0    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu1    u1    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi1   srci  tb1   u1    vss  nmos_slvt l=20n nfin=4
Nsq1   srcq  t1    u1    vss  nmos_slvt l=20n nfin=4
Ntn1   tb1   t1    vss   vss  nmos_lvt  l=20n nfin=1
Ntp1   tb1   t1    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu2    u2    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi2   srci  tb2   u2    vss  nmos_slvt l=20n nfin=4
Nsq2   srcq  t2    u2    vss  nmos_slvt l=20n nfin=4
Ntn2   tb2   t2    vss   vss  nmos_lvt  l=20n nfin=1
Ntp2   tb2   t2    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu3    u3    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi3   srci  tb3   u3    vss  nmos_slvt l=20n nfin=4
Nsq3   srcq  t3    u3    vss  nmos_slvt l=20n nfin=4
Ntn3   tb3   t3    vss   vss  nmos_lvt  l=20n nfin=1
Ntp3   tb3   t3    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu4    u4    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi4   srci  tb4   u4    vss  nmos_slvt l=20n nfin=4
Nsq4   srcq  t4    u4    vss  nmos_slvt l=20n nfin=4
Ntn4   tb4   t4    vss   vss  nmos_lvt  l=20n nfin=1
Ntp4   tb4   t4    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu5    u5    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi5   srci  tb5   u5    vss  nmos_slvt l=20n nfin=4
Nsq5   srcq  t5    u5    vss  nmos_slvt l=20n nfin=4
Ntn5   tb5   t5    vss   vss  nmos_lvt  l=20n nfin=1
Ntp5   tb5   t5    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu6    u6    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi6   srci  tb6   u6    vss  nmos_slvt l=20n nfin=4
Nsq6   srcq  t6    u6    vss  nmos_slvt l=20n nfin=4
Ntn6   tb6   t6    vss   vss  nmos_lvt  l=20n nfin=1
Ntp6   tb6   t6    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu7    u7    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi7   srci  tb7   u7    vss  nmos_slvt l=20n nfin=4
Nsq7   srcq  t7    u7    vss  nmos_slvt l=20n nfin=4
Ntn7   tb7   t7    vss   vss  nmos_lvt  l=20n nfin=1
Ntp7   tb7   t7    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu8    u8    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi8   srci  tb8   u8    vss  nmos_slvt l=20n nfin=4
Nsq8   srcq  t8    u8    vss  nmos_slvt l=20n nfin=4
Ntn8   tb8   t8    vss   vss  nmos_lvt  l=20n nfin=1
Ntp8   tb8   t8    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu9    u9    vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi9   srci  tb9   u9    vss  nmos_slvt l=20n nfin=4
Nsq9   srcq  t9    u9    vss  nmos_slvt l=20n nfin=4
Ntn9   tb9   t9    vss   vss  nmos_lvt  l=20n nfin=1
Ntp9   tb9   t9    vdd   vdd  pmos_lvt  l=20n nfin=1

Nu10   u10   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi10  srci  tb10  u10   vss  nmos_slvt l=20n nfin=4
Nsq10  srcq  t10   u10   vss  nmos_slvt l=20n nfin=4
Ntn10  tb10  t10   vss   vss  nmos_lvt  l=20n nfin=1
Ntp10  tb10  t10   vdd   vdd  pmos_lvt  l=20n nfin=1

Nu11   u11   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi11  srci  tb11  u11   vss  nmos_slvt l=20n nfin=4
Nsq11  srcq  t11   u11   vss  nmos_slvt l=20n nfin=4
Ntn11  tb11  t11   vss   vss  nmos_lvt  l=20n nfin=1
Ntp11  tb11  t11   vdd   vdd  pmos_lvt  l=20n nfin=1

Nu12   u12   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi12  srci  tb12  u12   vss  nmos_slvt l=20n nfin=4
Nsq12  srcq  t12   u12   vss  nmos_slvt l=20n nfin=4
Ntn12  tb12  t12   vss   vss  nmos_lvt  l=20n nfin=1
Ntp12  tb12  t12   vdd   vdd  pmos_lvt  l=20n nfin=1

Nu13   u13   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi13  srci  tb13  u13   vss  nmos_slvt l=20n nfin=4
Nsq13  srcq  t13   u13   vss  nmos_slvt l=20n nfin=4
Ntn13  tb13  t13   vss   vss  nmos_lvt  l=20n nfin=1
Ntp13  tb13  t13   vdd   vdd  pmos_lvt  l=20n nfin=1

Nu14   u14   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi14  srci  tb14  u14   vss  nmos_slvt l=20n nfin=4
Nsq14  srcq  t14   u14   vss  nmos_slvt l=20n nfin=4
Ntn14  tb14  t14   vss   vss  nmos_lvt  l=20n nfin=1
Ntp14  tb14  t14   vdd   vdd  pmos_lvt  l=20n nfin=1

Nu15   u15   vb    vss   vss  nmos_lvt  l=20n nfin=6
Nsi15  srci  tb15  u15   vss  nmos_slvt l=20n nfin=4
Nsq15  srcq  t15   u15   vss  nmos_slvt l=20n nfin=4
Ntn15  tb15  t15   vss   vss  nmos_lvt  l=20n nfin=1
Ntp15  tb15  t15   vdd   vdd  pmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cvb     vb    vss   {0.15f*wscale}
Coutp   outp  vss   {0.15f*wscale}
Coutn   outn  vss   {0.15f*wscale}
Csip    sip   vss   {0.15f*wscale}
Csim    sim   vss   {0.15f*wscale}
Csqp    sqp   vss   {0.15f*wscale}
Csqm    sqm   vss   {0.15f*wscale}
Csrci   srci  vss   {0.15f*wscale}
Csrcq   srcq  vss   {0.15f*wscale}
Csib    sib   vss   {0.15f*wscale}
Csqb    sqb   vss   {0.15f*wscale}
Cu0     u0    vss   {0.15f*wscale}
Cu1     u1    vss   {0.15f*wscale}
Cu2     u2    vss   {0.15f*wscale}
Cu3     u3    vss   {0.15f*wscale}
Cu4     u4    vss   {0.15f*wscale}
Cu5     u5    vss   {0.15f*wscale}
Cu6     u6    vss   {0.15f*wscale}
Cu7     u7    vss   {0.15f*wscale}
Cu8     u8    vss   {0.15f*wscale}
Cu9     u9    vss   {0.15f*wscale}
Cu10    u10   vss   {0.15f*wscale}
Cu11    u11   vss   {0.15f*wscale}
Cu12    u12   vss   {0.15f*wscale}
Cu13    u13   vss   {0.15f*wscale}
Cu14    u14   vss   {0.15f*wscale}
Cu15    u15   vss   {0.15f*wscale}
Ctb0    tb0   vss   {0.15f*wscale}
Ctb1    tb1   vss   {0.15f*wscale}
Ctb2    tb2   vss   {0.15f*wscale}
Ctb3    tb3   vss   {0.15f*wscale}
Ctb4    tb4   vss   {0.15f*wscale}
Ctb5    tb5   vss   {0.15f*wscale}
Ctb6    tb6   vss   {0.15f*wscale}
Ctb7    tb7   vss   {0.15f*wscale}
Ctb8    tb8   vss   {0.15f*wscale}
Ctb9    tb9   vss   {0.15f*wscale}
Ctb10   tb10  vss   {0.15f*wscale}
Ctb11   tb11  vss   {0.15f*wscale}
Ctb12   tb12  vss   {0.15f*wscale}
Ctb13   tb13  vss   {0.15f*wscale}
Ctb14   tb14  vss   {0.15f*wscale}
Ctb15   tb15  vss   {0.15f*wscale}
.ends clk_pi
