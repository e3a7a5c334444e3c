* ---------------------------------------------------------------------------
* clk_lim.sp : four-stage CML limiting buffer
* ---------------------------------------------------------------------------
.subckt clk_lim inp inn outp outn vdd vss

* bias
Rbias  vdd  vb    {10k*rscale}                       ; 25 uA reference
Nbias  vb   vb    vss   vss  nmos_lvt  l=20n nfin=2   ; diode, 12.5 uA a fin, gm/ID near 8 (gmid tt lvt)

* ---------------------------------------------------------------------------
* Gain stages
* ---------------------------------------------------------------------------
* Each gives about 2.8 (gm/ID near 14 times half the 0.42 V drop), so three
* take 33 mV at ss to the level that switches the output stage.
Rl1p   vdd  o1p   {3k*rscale}                        ; 0.42 V drop at full switch, cm near 0.49 V
Rl1n   vdd  o1n   {3k*rscale}
N1a    o1n  inp   s1    vss  nmos_slvt l=20n nfin=16  ; 4 to 9 uA a fin, moderate inversion, gm/ID 15 to 10 (gmid tt slvt)
N1b    o1p  inn   s1    vss  nmos_slvt l=20n nfin=16
Nt1    s1   vb    vss   vss  nmos_lvt  l=20n nfin=12  ; 140 uA tail, 11.7 uA/fin at gm/ID 8 (gmid tt lvt)

Rl2p   vdd  o2p   {3k*rscale}
Rl2n   vdd  o2n   {3k*rscale}
N2a    o2n  o1p   s2    vss  nmos_slvt l=20n nfin=16
N2b    o2p  o1n   s2    vss  nmos_slvt l=20n nfin=16
Nt2    s2   vb    vss   vss  nmos_lvt  l=20n nfin=12

Rl3p   vdd  o3p   {3k*rscale}
Rl3n   vdd  o3n   {3k*rscale}
N3a    o3n  o2p   s3    vss  nmos_slvt l=20n nfin=16
N3b    o3p  o2n   s3    vss  nmos_slvt l=20n nfin=16
Nt3    s3   vb    vss   vss  nmos_lvt  l=20n nfin=12

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
* The load resistor is high for the current on purpose. With about 80 fF of
* line and interpolator gates it sets a 10-90% rise near 40 ps at ff, which
* keeps the interpolator's largest step small.
Rlop   vdd  outp  {430*rscale}                       ; 0.36 V swing at 0.84 mA
Rlon   vdd  outn  {430*rscale}
Noa    outn o3p   so    vss  nmos_slvt l=20n nfin=64  ; 13 uA a fin when fully switched, gm/ID near 8 (gmid tt slvt)
Nob    outp o3n   so    vss  nmos_slvt l=20n nfin=64
Nto    so   vb    vss   vss  nmos_lvt  l=20n nfin=72  ; 0.84 mA tail, 11.7 uA/fin at gm/ID 8 (gmid tt lvt)

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cvb    vb   vss   {0.15f*wscale}
Co1p   o1p  vss   {0.15f*wscale}
Co1n   o1n  vss   {0.15f*wscale}
Cs1    s1   vss   {0.15f*wscale}
Co2p   o2p  vss   {0.15f*wscale}
Co2n   o2n  vss   {0.15f*wscale}
Cs2    s2   vss   {0.15f*wscale}
Co3p   o3p  vss   {0.15f*wscale}
Co3n   o3n  vss   {0.15f*wscale}
Cs3    s3   vss   {0.15f*wscale}
Coutp  outp vss   {0.15f*wscale}
Coutn  outn vss   {0.15f*wscale}
Cso    so   vss   {0.15f*wscale}
.ends clk_lim
