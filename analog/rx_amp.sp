* ---------------------------------------------------------------------------
* rx_amp.sp : pseudo-differential CTLE amplifier with resistor loads
* ---------------------------------------------------------------------------
.subckt rx_amp in ref outp outn vdd vss

* ---------------------------------------------------------------------------
* Input side, drives outn
* ---------------------------------------------------------------------------
Nin    outn  in    srcn  vss  nmos_rvt l=20n nfin=192 ; 0.94 mA at gm/ID 14 (gmid.txt, nmos_rvt, 0.35 V), 3 sigma pair offset 7.7 mV
Rsn    srcn  vss   {128*rscale}                        ; 0.12 V drop puts the 0.525 V tap at vgs 0.405 V
Csn    srcn  vss   {200f*cscale}                       ; zero at 6.2 GHz, centres the h(-1) = h(+1) zone in the eye
Rln    vdd   outn  {260*rscale}                        ; 0.244 V drop, output common mode 0.456 V

* ---------------------------------------------------------------------------
* Reference twin, drives outp
* ---------------------------------------------------------------------------
* Cs is kept on the static side so that both outputs have the same impedance
* to kickback and supply noise.
Nref   outp  ref   srcp  vss  nmos_rvt l=20n nfin=192 ; twin of Nin
Rsp    srcp  vss   {128*rscale}                        ; as Rsn
Csp    srcp  vss   {200f*cscale}                       ; as Csn
Rlp    vdd   outp  {260*rscale}                        ; as Rln

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Coutp  outp  vss   {0.15f*wscale}
Coutn  outn  vss   {0.15f*wscale}
Csrcp  srcp  vss   {0.15f*wscale}
Csrcn  srcn  vss   {0.15f*wscale}
.ends rx_amp
