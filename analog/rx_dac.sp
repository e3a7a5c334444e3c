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
Rlr     vdd  out  {550*rscale}                      ; in parallel with the 9.6 kohm string, 520 ohm

* ---------------------------------------------------------------------------
* String
* ---------------------------------------------------------------------------
* 63 units of 150 ohm always carry the string current from vdd to out, 25 uA
* at tt. Seven coarse segments of 8 units sit between two fine chains of 1, 2
* and 4 units. A fine segment is shorted in the lower chain while its bit is
* 0 and in the upper chain while it is 1, so the coarse taps t0 to t7 stand
* k0 + 8 m units above out, with k0 the code's three low bits and m its
* three high bits. Only the six fine segments carry switches, which keeps the
* kick of the switch gates small and lets the string settle within a
* nanosecond of a write. Each fine segment is 20 ohm above its units, about
* the Ron of a closed switch at tt and ff, so a segment adds nearly the same
* resistance open or shorted and the carry steps stay near one unit.
Ru0     vdd  u0   {(150+20)*rscale}                 ; one unit and a closed switch
Ru1     u0   u1   {(300+20)*rscale}                 ; two units, as Ru0
Ru2     u1   t7   {(600+20)*rscale}                 ; four units, as Ru0

Rc6     t7   t6   {1200*rscale}                     ; 8 units, one coarse step
Rc5     t6   t5   {1200*rscale}                     ; as Rc6
Rc4     t5   t4   {1200*rscale}                     ; as Rc6
Rc3     t4   t3   {1200*rscale}                     ; as Rc6
Rc2     t3   t2   {1200*rscale}                     ; as Rc6
Rc1     t2   t1   {1200*rscale}                     ; as Rc6
Rc0     t1   t0   {1200*rscale}                     ; as Rc6

Rl2     t0   l1   {(600+20)*rscale}                 ; as Ru2
Rl1     l1   l0   {(300+20)*rscale}                 ; as Ru1
Rl0     l0   out  {(150+20)*rscale}                 ; as Ru0

* ---------------------------------------------------------------------------
* Fine switches
* ---------------------------------------------------------------------------
* Exactly one switch of each bit is closed, so the string stays at constant
* current when the upper and lower Ron match. An open upper switch sits at
* vgs = 0 next to vdd, so it is rvt (0.4 nA a fin at 105 C). An open lower
* switch has its gate 0.2 V above its source, so slvt costs no leakage there.
Nsu0    vdd  c0b  u0   vdd pmos_rvt  l=20n nfin=300  ; 27 ohm at 0.7 V (tt), 41 at ss, near Nsl0's Ron
Nsu1    u0   c1b  u1   vdd pmos_rvt  l=20n nfin=300  ; as Nsu0
Nsu2    u1   c2b  t7   vdd pmos_rvt  l=20n nfin=300  ; as Nsu0

Nsl2    t0   c2t  l1   vdd pmos_slvt l=20n nfin=400  ; 25 ohm at 0.46 V (tt), 21 (ff) to 35 (ss), 12% of a unit at ff_hr
Nsl1    l1   c1t  l0   vdd pmos_slvt l=20n nfin=400  ; as Nsl2
Nsl0    l0   c0t  out  vdd pmos_slvt l=20n nfin=400  ; as Nsl2

* ---------------------------------------------------------------------------
* Coarse tap tree
* ---------------------------------------------------------------------------
* The tree carries no DC current, so its Ron only sets the settling of thn
* with the hold capacitor. lvt rather than slvt keeps the off switches'
* leakage into the selected path small at 105 C (2.3 against 14 nA a fin at
* ss, gate and source at vdd).
Ntl0    g0   c3   t0   vdd pmos_lvt  l=20n nfin=48   ; 375 ohm at 0.45 V (ss), 0.4 ns with Non, the string and 80 fF
Nth0    g0   c3b  t1   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Ntl1    g1   c3   t2   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nth1    g1   c3b  t3   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Ntl2    g2   c3   t4   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nth2    g2   c3b  t5   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Ntl3    g3   c3   t6   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nth3    g3   c3b  t7   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0

Nml0    h0   c4   g0   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nmh0    h0   c4b  g1   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nml1    h1   c4   g2   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nmh1    h1   c4b  g3   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0

Nrl     sel  c5   h0   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0
Nrh     sel  c5b  h1   vdd pmos_lvt  l=20n nfin=48   ; as Ntl0

* ---------------------------------------------------------------------------
* Code buffers
* ---------------------------------------------------------------------------
* The register outputs drive only these inputs and the tree. Each fine bit
* gets two stages, and the second is kept small on purpose: a slower edge
* on the 400-fin switch gate (23 fF) spreads its kick, and 4 fins against
* 16 cut the largest glitch after a write from 116 to 91 mV at tt without
* slowing the settling.
Nb0p    c0b  c0   vdd  vdd pmos_lvt  l=20n nfin=8    ; drives Nsu0 (17 fF) and Nt0
Nb0n    c0b  c0   vss  vss nmos_lvt  l=20n nfin=6    ; as Nb0p
Nt0p    c0t  c0b  vdd  vdd pmos_lvt  l=20n nfin=4    ; slow edge into Nsl0's 23 fF
Nt0n    c0t  c0b  vss  vss nmos_lvt  l=20n nfin=3    ; as Nt0p
Nb1p    c1b  c1   vdd  vdd pmos_lvt  l=20n nfin=8    ; as Nb0p
Nb1n    c1b  c1   vss  vss nmos_lvt  l=20n nfin=6    ; as Nb0p
Nt1p    c1t  c1b  vdd  vdd pmos_lvt  l=20n nfin=4    ; as Nt0p
Nt1n    c1t  c1b  vss  vss nmos_lvt  l=20n nfin=3    ; as Nt0p
Nb2p    c2b  c2   vdd  vdd pmos_lvt  l=20n nfin=8    ; as Nb0p
Nb2n    c2b  c2   vss  vss nmos_lvt  l=20n nfin=6    ; as Nb0p
Nt2p    c2t  c2b  vdd  vdd pmos_lvt  l=20n nfin=4    ; as Nt0p
Nt2n    c2t  c2b  vss  vss nmos_lvt  l=20n nfin=3    ; as Nt0p

Nb3p    c3b  c3   vdd  vdd pmos_lvt  l=20n nfin=4    ; four tree gates, 11 fF
Nb3n    c3b  c3   vss  vss nmos_lvt  l=20n nfin=2    ; as Nb3p
Nb4p    c4b  c4   vdd  vdd pmos_lvt  l=20n nfin=4    ; as Nb3p
Nb4n    c4b  c4   vss  vss nmos_lvt  l=20n nfin=2    ; as Nb3p
Nb5p    c5b  c5   vdd  vdd pmos_lvt  l=20n nfin=4    ; as Nb3p
Nb5n    c5b  c5   vss  vss nmos_lvt  l=20n nfin=2    ; as Nb3p

* ---------------------------------------------------------------------------
* Code 0
* ---------------------------------------------------------------------------
* At code 0 the three closed lower switches leave t0 about 2 mV above out at
* ff_hr, which the data slicers would take as an offset. A ratioed NOR
* detects code 0 and takes thn from out itself, through a switch that carries
* no DC current, so thp = thn exactly. Its load draws 7 uA in every other
* code, because with 700 kohm the NOR took 1.9 ns at ff to open Non's 48 fins
* after a write to code 0, and thn stood 2.5 mV above thp meanwhile.
Rzero   vdd  zero {100k*rscale}                     ; 0.4 ns edge into Non's gate
Nz0     zero c0   vss  vss nmos_lvt  l=20n nfin=1    ; pulls 7 uA to 40 mV
Nz1     zero c1   vss  vss nmos_lvt  l=20n nfin=1    ; as Nz0
Nz2     zero c2   vss  vss nmos_lvt  l=20n nfin=1    ; as Nz0
Nz3     zero c3   vss  vss nmos_lvt  l=20n nfin=1    ; as Nz0
Nz4     zero c4   vss  vss nmos_lvt  l=20n nfin=1    ; as Nz0
Nz5     zero c5   vss  vss nmos_lvt  l=20n nfin=1    ; as Nz0
Nap     any  zero vdd  vdd pmos_lvt  l=20n nfin=2    ; minimum inverter, static line
Nan     any  zero vss  vss nmos_lvt  l=20n nfin=2    ; as Nap

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* thp follows out through 32 slvt fins, because the fine switches' gate
* edges kick out, and a slower thp turned each kick into a 25 mV dip of
* thn - thp lasting half a nanosecond.
Nop     thp  vss  out  vdd pmos_slvt l=20n nfin=32   ; 310 ohm at 0.46 V (tt), always on, matches Noz
Noz     thn  any  out  vdd pmos_slvt l=20n nfin=32   ; closed at code 0 only
Non     thn  zero sel  vdd pmos_slvt l=20n nfin=48   ; closed at every other code, no DC current

* kickback hold
Chp     thp  vss  {80f*cscale}                       ; as Chn
Chn     thn  vss  {80f*cscale}                       ; code 0 to 31 settles in 1.47 ns at ss, 1.59 ns with 100 fF

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cwout    out  vss  {0.15f*wscale}
Cwsrcr   srcr vss  {0.15f*wscale}
Cwu0     u0   vss  {0.15f*wscale}
Cwu1     u1   vss  {0.15f*wscale}
Cwt7     t7   vss  {0.15f*wscale}
Cwt6     t6   vss  {0.15f*wscale}
Cwt5     t5   vss  {0.15f*wscale}
Cwt4     t4   vss  {0.15f*wscale}
Cwt3     t3   vss  {0.15f*wscale}
Cwt2     t2   vss  {0.15f*wscale}
Cwt1     t1   vss  {0.15f*wscale}
Cwt0     t0   vss  {0.15f*wscale}
Cwl1     l1   vss  {0.15f*wscale}
Cwl0     l0   vss  {0.15f*wscale}
Cwg0     g0   vss  {0.15f*wscale}
Cwg1     g1   vss  {0.15f*wscale}
Cwg2     g2   vss  {0.15f*wscale}
Cwg3     g3   vss  {0.15f*wscale}
Cwh0     h0   vss  {0.15f*wscale}
Cwh1     h1   vss  {0.15f*wscale}
Cwsel    sel  vss  {0.15f*wscale}
Cwc0b    c0b  vss  {0.15f*wscale}
Cwc1b    c1b  vss  {0.15f*wscale}
Cwc2b    c2b  vss  {0.15f*wscale}
Cwc0t    c0t  vss  {0.15f*wscale}
Cwc1t    c1t  vss  {0.15f*wscale}
Cwc2t    c2t  vss  {0.15f*wscale}
Cwc3b    c3b  vss  {0.15f*wscale}
Cwc4b    c4b  vss  {0.15f*wscale}
Cwc5b    c5b  vss  {0.15f*wscale}
Cwzero   zero vss  {0.15f*wscale}
Cwany    any  vss  {0.15f*wscale}
Cwthp    thp  vss  {0.15f*wscale}
Cwthn    thn  vss  {0.15f*wscale}

.ends rx_dac
