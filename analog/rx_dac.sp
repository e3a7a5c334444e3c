* ---------------------------------------------------------------------------
* rx_dac.sp : 6-bit threshold DAC at the -1 level
* ---------------------------------------------------------------------------
.subckt rx_dac c0 c1 c2 c3 c4 c5 ref thp thn vdd vss

* ---------------------------------------------------------------------------
* Replica of rx_amp's reference side
* ---------------------------------------------------------------------------
* Half the fins at half the current into twice the load gives the drop of
* rx_amp's Rlp, so out follows outp over process, supply and rscale. The
* string below joins Rlr from vdd, and the pair makes 520 ohm together.
Nrep    out  ref  srcr vss nmos_rvt l=20n nfin=96  ; half of Nref, 0.47 mA at gm/ID 14 (gmid.txt, nmos_rvt, 0.35 V)
Rsr     srcr vss  {256*rscale}                      ; twice Rsp, same 0.12 V drop
Csr     srcr vss  {100f*cscale}                     ; half of Csp, same zero
Rlr     vdd  out  {535*rscale}                      ; in parallel with the 18.95 kohm string, 520 ohm

* ---------------------------------------------------------------------------
* String
* ---------------------------------------------------------------------------
* 63 units of 300 ohm always lie between vdd and out. Bit i has a segment of
* 2^i units in the lower chain, shorted while the bit is 0, and a twin in the
* upper chain, shorted while it is 1, so code k puts k units below the tap.
* The unit drops (vdd - out)/63, 2.9 mV (ss_lr) to 5.0 mV (ff_hr), on a
* string current of 9.5 (ss) to 18 uA (ff).
Ru0     vdd  u0   {300*rscale}
Ru1     u0   u1   {600*rscale}
Ru2     u1   u2   {1200*rscale}
Ru3     u2   u3   {2400*rscale}
Ru4     u3   u4   {4800*rscale}
Ru5     u4   tap  {9600*rscale}

Rl0     tap  l0   {300*rscale}
Rl1     l0   l1   {600*rscale}
Rl2     l1   l2   {1200*rscale}
Rl3     l2   l3   {2400*rscale}
Rl4     l3   l4   {4800*rscale}
Rl5     l4   out  {9600*rscale}

* ---------------------------------------------------------------------------
* Segment switches
* ---------------------------------------------------------------------------
* Closed switches under the tap add their Ron to the steps at code 1 (five
* of them) and at every carry, so the lower switches are held near 1.5% of
* a unit, where the largest step at ff_hr stays under 6 mV. The small
* segments sit at the upper end of each chain, where a closed switch has the
* most gate drive. An open switch next to vdd sits at vgs = 0, and rvt keeps
* its leakage near 0.3 nA a fin at 105 C against the 9.5 uA string. Ron per
* fin is from an op run with 5 mV across the switch.
Nsu0    vdd  c0b  u0   vdd pmos_rvt l=20n nfin=600  ; 24 ohm closed at 0.6 V (ss, 14 kohm a fin), 7% of a unit
Nsu1    u0   c1b  u1   vdd pmos_rvt l=20n nfin=600  ; as Nsu0
Nsu2    u1   c2b  u2   vdd pmos_rvt l=20n nfin=600  ; as Nsu0
Nsu3    u2   c3b  u3   vdd pmos_rvt l=20n nfin=600  ; as Nsu0
Nsu4    u3   c4b  u4   vdd pmos_rvt l=20n nfin=600  ; as Nsu0
Nsu5    u4   c5b  tap  vdd pmos_rvt l=20n nfin=600  ; as Nsu0, closed only with the tap above mid-string

Nsl0    tap  c0   l0   vdd pmos_rvt l=20n nfin=3000 ; 4.4 ohm closed at 0.45 V (ff, 13 kohm a fin), 8 ohm at ss
Nsl1    l0   c1   l1   vdd pmos_rvt l=20n nfin=3000 ; as Nsl0
Nsl2    l1   c2   l2   vdd pmos_rvt l=20n nfin=3000 ; as Nsl0
Nsl3    l2   c3   l3   vdd pmos_rvt l=20n nfin=3000 ; as Nsl0
Nsl4    l3   c4   l4   vdd pmos_rvt l=20n nfin=3000 ; as Nsl0
Nsl5    l4   c5   out  vdd pmos_rvt l=20n nfin=3000 ; as Nsl0, weakest drive, next to out

* ---------------------------------------------------------------------------
* Code complements and code 0
* ---------------------------------------------------------------------------
Ncp0    c0b  c0   vdd  vdd pmos_lvt l=20n nfin=4    ; 27 fF of upper gates, static between code writes
Ncn0    c0b  c0   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0
Ncp1    c1b  c1   vdd  vdd pmos_lvt l=20n nfin=4    ; as Ncp0
Ncn1    c1b  c1   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0
Ncp2    c2b  c2   vdd  vdd pmos_lvt l=20n nfin=4    ; as Ncp0
Ncn2    c2b  c2   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0
Ncp3    c3b  c3   vdd  vdd pmos_lvt l=20n nfin=4    ; as Ncp0
Ncn3    c3b  c3   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0
Ncp4    c4b  c4   vdd  vdd pmos_lvt l=20n nfin=4    ; as Ncp0
Ncn4    c4b  c4   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0
Ncp5    c5b  c5   vdd  vdd pmos_lvt l=20n nfin=4    ; as Ncp0
Ncn5    c5b  c5   vss  vss nmos_lvt l=20n nfin=2    ; as Ncp0

* Ratioed NOR, high at code 0 only. Its load draws 1 uA in every other code.
Rzero   vdd  zero {700k*rscale}
Nz0     zero c0   vss  vss nmos_lvt l=20n nfin=1    ; pulls 1 uA to a few mV
Nz1     zero c1   vss  vss nmos_lvt l=20n nfin=1    ; as Nz0
Nz2     zero c2   vss  vss nmos_lvt l=20n nfin=1    ; as Nz0
Nz3     zero c3   vss  vss nmos_lvt l=20n nfin=1    ; as Nz0
Nz4     zero c4   vss  vss nmos_lvt l=20n nfin=1    ; as Nz0
Nz5     zero c5   vss  vss nmos_lvt l=20n nfin=1    ; as Nz0
Nap     any  zero vdd  vdd pmos_lvt l=20n nfin=2    ; minimum inverter, static line
Nan     any  zero vss  vss nmos_lvt l=20n nfin=2    ; as Nap

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* At code 0 the six closed lower switches carry the string current and
* leave the tap about 0.3 mV above out. thn is then taken from out itself,
* through a switch that carries no DC current, so thp = thn exactly.
Nop     thp  vss  out  vdd pmos_rvt l=20n nfin=8    ; always on, 2 to 3 kohm at 0.45 V, matches Noz
Noz     thn  any  out  vdd pmos_rvt l=20n nfin=8    ; closed at code 0 only
Non     thn  zero tap  vdd pmos_rvt l=20n nfin=8    ; closed at every other code, no DC current

* kickback hold
Chp     thp  vss  {200f*cscale}
Chn     thn  vss  {200f*cscale}

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cwout   out  vss  {0.15f*wscale}
Cwsrcr  srcr vss  {0.15f*wscale}
Cwtap   tap  vss  {0.15f*wscale}
Cwu0    u0   vss  {0.15f*wscale}
Cwu1    u1   vss  {0.15f*wscale}
Cwu2    u2   vss  {0.15f*wscale}
Cwu3    u3   vss  {0.15f*wscale}
Cwu4    u4   vss  {0.15f*wscale}
Cwl0    l0   vss  {0.15f*wscale}
Cwl1    l1   vss  {0.15f*wscale}
Cwl2    l2   vss  {0.15f*wscale}
Cwl3    l3   vss  {0.15f*wscale}
Cwl4    l4   vss  {0.15f*wscale}
Cwc0b   c0b  vss  {0.15f*wscale}
Cwc1b   c1b  vss  {0.15f*wscale}
Cwc2b   c2b  vss  {0.15f*wscale}
Cwc3b   c3b  vss  {0.15f*wscale}
Cwc4b   c4b  vss  {0.15f*wscale}
Cwc5b   c5b  vss  {0.15f*wscale}
Cwzero  zero vss  {0.15f*wscale}
Cwany   any  vss  {0.15f*wscale}
Cwthp   thp  vss  {0.15f*wscale}
Cwthn   thn  vss  {0.15f*wscale}

.ends rx_dac
