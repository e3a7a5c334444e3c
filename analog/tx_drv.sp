* ---------------------------------------------------------------------------
* tx_drv.sp : segmented SST driver, eight segments
* ---------------------------------------------------------------------------
.subckt tx_drv in en0 en1 en2 en3 en4 en5 en6 en7 pad vdd vss

* ---------------------------------------------------------------------------
* Predriver
* ---------------------------------------------------------------------------
* Each switch gate line has its own final inverter, strong on the turn-off side, so that a
* segment turns off before its partner turns on and crowbar current stays small.
Nin_n    inb       in     vss    vss  nmos_lvt  l=20n  nfin=3     ; 0.4 fF on tx_mux4 (58 aF a fin, delay.txt)
Nin_p    inb       in     vdd    vdd  pmos_lvt  l=20n  nfin=4
Nbuf_n   ina       inb    vss    vss  nmos_lvt  l=20n  nfin=10    ; fanout 5 into the final inverters
Nbuf_p   ina       inb    vdd    vdd  pmos_lvt  l=20n  nfin=14
Npg_n    pgate     ina    vss    vss  nmos_lvt  l=20n  nfin=20    ; pull-up turn-on, sets the pad rise
Npg_p    pgate     ina    vdd    vdd  pmos_lvt  l=20n  nfin=48    ; pull-up turn-off, fast
Nng_n    ngate     ina    vss    vss  nmos_lvt  l=20n  nfin=28    ; pull-down turn-off, fast
Nng_p    ngate     ina    vdd    vdd  pmos_lvt  l=20n  nfin=36    ; pull-down turn-on, sets the pad fall

* ---------------------------------------------------------------------------
* Segments
* ---------------------------------------------------------------------------
* A segment is 400 ohm, so eight give 50 ohm. Switch and enable devices take about 90 ohm
* of it (triode, 5.8 kohm a fin for nmos_lvt and 7.8 kohm for pmos_lvt at 0.1 V, tt), which
* keeps the pull-up against pull-down drift over corners near 3%.

* segment 0
Nenb_n0  enb0      en0    vss    vss  nmos_lvt  l=20n  nfin=1     ; static
Nenb_p0  enb0      en0    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen0   upen0     enb0   vdd    vdd  pmos_lvt  l=20n  nfin=260   ; 30 ohm
Nup0     updrain0  pgate  upen0  vdd  pmos_lvt  l=20n  nfin=130   ; 60 ohm
Ndn0     dndrain0  ngate  dnen0  vss  nmos_lvt  l=20n  nfin=96    ; 60 ohm
Ndnen0   dnen0     en0    vss    vss  nmos_lvt  l=20n  nfin=192   ; 30 ohm
Rup0       updrain0  pad  {303*rscale}   ; trims pull-up to pull-down at tt
Rdn0       dndrain0  pad  {310*rscale}

* segment 1
Nenb_n1  enb1      en1    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p1  enb1      en1    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen1   upen1     enb1   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup1     updrain1  pgate  upen1  vdd  pmos_lvt  l=20n  nfin=130
Ndn1     dndrain1  ngate  dnen1  vss  nmos_lvt  l=20n  nfin=96
Ndnen1   dnen1     en1    vss    vss  nmos_lvt  l=20n  nfin=192
Rup1       updrain1  pad  {303*rscale}
Rdn1       dndrain1  pad  {310*rscale}

* segment 2
Nenb_n2  enb2      en2    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p2  enb2      en2    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen2   upen2     enb2   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup2     updrain2  pgate  upen2  vdd  pmos_lvt  l=20n  nfin=130
Ndn2     dndrain2  ngate  dnen2  vss  nmos_lvt  l=20n  nfin=96
Ndnen2   dnen2     en2    vss    vss  nmos_lvt  l=20n  nfin=192
Rup2       updrain2  pad  {303*rscale}
Rdn2       dndrain2  pad  {310*rscale}

* segment 3
Nenb_n3  enb3      en3    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p3  enb3      en3    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen3   upen3     enb3   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup3     updrain3  pgate  upen3  vdd  pmos_lvt  l=20n  nfin=130
Ndn3     dndrain3  ngate  dnen3  vss  nmos_lvt  l=20n  nfin=96
Ndnen3   dnen3     en3    vss    vss  nmos_lvt  l=20n  nfin=192
Rup3       updrain3  pad  {303*rscale}
Rdn3       dndrain3  pad  {310*rscale}

* segment 4
Nenb_n4  enb4      en4    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p4  enb4      en4    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen4   upen4     enb4   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup4     updrain4  pgate  upen4  vdd  pmos_lvt  l=20n  nfin=130
Ndn4     dndrain4  ngate  dnen4  vss  nmos_lvt  l=20n  nfin=96
Ndnen4   dnen4     en4    vss    vss  nmos_lvt  l=20n  nfin=192
Rup4       updrain4  pad  {303*rscale}
Rdn4       dndrain4  pad  {310*rscale}

* segment 5
Nenb_n5  enb5      en5    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p5  enb5      en5    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen5   upen5     enb5   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup5     updrain5  pgate  upen5  vdd  pmos_lvt  l=20n  nfin=130
Ndn5     dndrain5  ngate  dnen5  vss  nmos_lvt  l=20n  nfin=96
Ndnen5   dnen5     en5    vss    vss  nmos_lvt  l=20n  nfin=192
Rup5       updrain5  pad  {303*rscale}
Rdn5       dndrain5  pad  {310*rscale}

* segment 6
Nenb_n6  enb6      en6    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p6  enb6      en6    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen6   upen6     enb6   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup6     updrain6  pgate  upen6  vdd  pmos_lvt  l=20n  nfin=130
Ndn6     dndrain6  ngate  dnen6  vss  nmos_lvt  l=20n  nfin=96
Ndnen6   dnen6     en6    vss    vss  nmos_lvt  l=20n  nfin=192
Rup6       updrain6  pad  {303*rscale}
Rdn6       dndrain6  pad  {310*rscale}

* segment 7
Nenb_n7  enb7      en7    vss    vss  nmos_lvt  l=20n  nfin=1
Nenb_p7  enb7      en7    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nupen7   upen7     enb7   vdd    vdd  pmos_lvt  l=20n  nfin=260
Nup7     updrain7  pgate  upen7  vdd  pmos_lvt  l=20n  nfin=130
Ndn7     dndrain7  ngate  dnen7  vss  nmos_lvt  l=20n  nfin=96
Ndnen7   dnen7     en7    vss    vss  nmos_lvt  l=20n  nfin=192
Rup7       updrain7  pad  {303*rscale}
Rdn7       dndrain7  pad  {310*rscale}

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cinb       inb       vss  {0.15f*wscale}
Cina       ina       vss  {0.15f*wscale}
Cpgate     pgate     vss  {0.15f*wscale}
Cngate     ngate     vss  {0.15f*wscale}
Cpad       pad       vss  {0.15f*wscale}
Cenb0      enb0      vss  {0.15f*wscale}
Cupen0     upen0     vss  {0.15f*wscale}
Cupdrain0  updrain0  vss  {0.15f*wscale}
Cdnen0     dnen0     vss  {0.15f*wscale}
Cdndrain0  dndrain0  vss  {0.15f*wscale}
Cenb1      enb1      vss  {0.15f*wscale}
Cupen1     upen1     vss  {0.15f*wscale}
Cupdrain1  updrain1  vss  {0.15f*wscale}
Cdnen1     dnen1     vss  {0.15f*wscale}
Cdndrain1  dndrain1  vss  {0.15f*wscale}
Cenb2      enb2      vss  {0.15f*wscale}
Cupen2     upen2     vss  {0.15f*wscale}
Cupdrain2  updrain2  vss  {0.15f*wscale}
Cdnen2     dnen2     vss  {0.15f*wscale}
Cdndrain2  dndrain2  vss  {0.15f*wscale}
Cenb3      enb3      vss  {0.15f*wscale}
Cupen3     upen3     vss  {0.15f*wscale}
Cupdrain3  updrain3  vss  {0.15f*wscale}
Cdnen3     dnen3     vss  {0.15f*wscale}
Cdndrain3  dndrain3  vss  {0.15f*wscale}
Cenb4      enb4      vss  {0.15f*wscale}
Cupen4     upen4     vss  {0.15f*wscale}
Cupdrain4  updrain4  vss  {0.15f*wscale}
Cdnen4     dnen4     vss  {0.15f*wscale}
Cdndrain4  dndrain4  vss  {0.15f*wscale}
Cenb5      enb5      vss  {0.15f*wscale}
Cupen5     upen5     vss  {0.15f*wscale}
Cupdrain5  updrain5  vss  {0.15f*wscale}
Cdnen5     dnen5     vss  {0.15f*wscale}
Cdndrain5  dndrain5  vss  {0.15f*wscale}
Cenb6      enb6      vss  {0.15f*wscale}
Cupen6     upen6     vss  {0.15f*wscale}
Cupdrain6  updrain6  vss  {0.15f*wscale}
Cdnen6     dnen6     vss  {0.15f*wscale}
Cdndrain6  dndrain6  vss  {0.15f*wscale}
Cenb7      enb7      vss  {0.15f*wscale}
Cupen7     upen7     vss  {0.15f*wscale}
Cupdrain7  updrain7  vss  {0.15f*wscale}
Cdnen7     dnen7     vss  {0.15f*wscale}
Cdndrain7  dndrain7  vss  {0.15f*wscale}

.ends tx_drv
