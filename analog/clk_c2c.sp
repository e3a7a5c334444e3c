* ---------------------------------------------------------------------------
* clk_c2c.sp : CML to CMOS converter, complementary outputs
* ---------------------------------------------------------------------------
* Each side is AC coupled into an inverter held at its own trip point, so the
* duty cycle does not depend on the interpolator's common mode. The next
* inverter has the same ratio and therefore the same trip point.
.subckt clk_c2c inp inn ck ckb vdd vss

* ---------------------------------------------------------------------------
* ck side, from inp
* ---------------------------------------------------------------------------
Cacp   inp  ap    {20f*cscale}                        ; 10x the inverter gate, under 1 dB loss
Rfbp   bp   ap    {40k*rscale}                        ; bias time constant 0.8 ns, 6 clock periods
N1pn   bp   ap    vss   vss  nmos_lvt l=20n nfin=2    ; crowbar current about 12 uA at the trip point, 6.0 uA/fin at vgs 0.35 V (gmid tt lvt)
N1pp   bp   ap    vdd   vdd  pmos_lvt l=20n nfin=2
N2pn   cp   bp    vss   vss  nmos_lvt l=20n nfin=2
N2pp   cp   bp    vdd   vdd  pmos_lvt l=20n nfin=2
N3pn   dp   cp    vss   vss  nmos_lvt l=20n nfin=6    ; fan-out of four into the output stage, FO4 7.7 ps (delay tt lvt)
N3pp   dp   cp    vdd   vdd  pmos_lvt l=20n nfin=6
N4pn   ck   dp    vss   vss  nmos_lvt l=20n nfin=24   ; two slicers, divider and retimer, 146 fins or 8.5 fF at 58 aF/fin (delay tt lvt), fanout 3
N4pp   ck   dp    vdd   vdd  pmos_lvt l=20n nfin=24

* ---------------------------------------------------------------------------
* ckb side, from inn
* ---------------------------------------------------------------------------
Cacn   inn  an    {20f*cscale}
Rfbn   bn   an    {40k*rscale}
N1nn   bn   an    vss   vss  nmos_lvt l=20n nfin=2
N1np   bn   an    vdd   vdd  pmos_lvt l=20n nfin=2
N2nn   cn   bn    vss   vss  nmos_lvt l=20n nfin=2
N2np   cn   bn    vdd   vdd  pmos_lvt l=20n nfin=2
N3nn   dn   cn    vss   vss  nmos_lvt l=20n nfin=6
N3np   dn   cn    vdd   vdd  pmos_lvt l=20n nfin=6
N4nn   ckb  dn    vss   vss  nmos_lvt l=20n nfin=24
N4np   ckb  dn    vdd   vdd  pmos_lvt l=20n nfin=24

* ---------------------------------------------------------------------------
* Cross coupling
* ---------------------------------------------------------------------------
* Weak inverters between the two sides hold ck and ckb complementary.
Nxpn   cn   cp    vss   vss  nmos_lvt l=20n nfin=1
Nxpp   cn   cp    vdd   vdd  pmos_lvt l=20n nfin=1
Nxnn   cp   cn    vss   vss  nmos_lvt l=20n nfin=1
Nxnp   cp   cn    vdd   vdd  pmos_lvt l=20n nfin=1

Cap    ap   vss   {0.15f*wscale}
Cbp    bp   vss   {0.15f*wscale}
Ccp    cp   vss   {0.15f*wscale}
Cdp    dp   vss   {0.15f*wscale}
Cck    ck   vss   {0.15f*wscale}
Can    an   vss   {0.15f*wscale}
Cbn    bn   vss   {0.15f*wscale}
Ccn    cn   vss   {0.15f*wscale}
Cdn    dn   vss   {0.15f*wscale}
Cckb   ckb  vss   {0.15f*wscale}
.ends clk_c2c
