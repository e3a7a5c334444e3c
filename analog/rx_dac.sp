* ---------------------------------------------------------------------------
* rx_dac.sp : 6-bit symmetric resistor-string threshold DAC
* ---------------------------------------------------------------------------
.subckt rx_dac c0 c1 c2 c3 c4 c5 thp thn vdd vss

* ---------------------------------------------------------------------------
* String
* ---------------------------------------------------------------------------
* 70 kohm in every code draws 10 uA and holds the midpoint of sp and sn at
* 0.671 vdd (0.47 V at 0.7 V). One unit of 275 ohm drops vdd/255, and code k
* puts 2k units between sp and sn while each spare chain keeps 63 - k units.
* The step is 5.5 mV at 0.7 V, so 5.2 to 5.8 mV over the supply range.
Rtop    top  vdd  {5675*rscale}

* upper spares
Rsu5    top  u4   {8800*rscale}
Rsu4    u4   u3   {4400*rscale}
Rsu3    u3   u2   {2200*rscale}
Rsu2    u2   u1   {1100*rscale}
Rsu1    u1   u0   {550*rscale}
Rsu0    u0   sp   {275*rscale}

* inner span, low bits in the middle
Rin5    sp   m4   {17600*rscale}
Rin3    m4   m3   {4400*rscale}
Rin1    m3   m2   {1100*rscale}
Rin0    m2   m1   {550*rscale}
Rin2    m1   m0   {2200*rscale}
Rin4    m0   sn   {8800*rscale}

* lower spares
Rsl0    sn   l0   {275*rscale}
Rsl1    l0   l1   {550*rscale}
Rsl2    l1   l2   {1100*rscale}
Rsl3    l2   l3   {2200*rscale}
Rsl4    l3   l4   {4400*rscale}
Rsl5    l4   bot  {8800*rscale}

Rbot    bot  vss  {29675*rscale}

* ---------------------------------------------------------------------------
* Code complements
* ---------------------------------------------------------------------------
Ncp0    c0b  c0   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn0    c0b  c0   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncp1    c1b  c1   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn1    c1b  c1   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncp2    c2b  c2   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn2    c2b  c2   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncp3    c3b  c3   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn3    c3b  c3   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncp4    c4b  c4   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn4    c4b  c4   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncp5    c5b  c5   vdd  vdd pmos_lvt  l=20n nfin=2 ; static line, two spare gates
Ncn5    c5b  c5   vss  vss nmos_lvt  l=20n nfin=2 ; static line, two spare gates

* ---------------------------------------------------------------------------
* Segment switches
* ---------------------------------------------------------------------------
* The upper spares and the inner span use PMOS, closed with the gate at vss,
* because an NMOS has almost no drive between 0.47 and 0.65 V. rvt keeps the
* off leakage of these wide devices under 0.1 uA at 105 C, where slvt and lvt
* shunted the top segments and broke monotonicity at ss. The lower spares sit
* between 0.29 and 0.47 V, so they use nmos_slvt gated by the true bit.
Nsu0    u0   c0b  sp   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V
Nsu1    u1   c1b  u0   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V
Nsu2    u2   c2b  u1   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V
Nsu3    u3   c3b  u2   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V
Nsu4    u4   c4b  u3   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V
Nsu5    top  c5b  u4   vdd pmos_rvt l=20n nfin=1000 ; 9 to 21 ohm closed at 0.47 to 0.65 V

Nin5    sp   c5   m4   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span
Nin3    m4   c3   m3   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span
Nin1    m3   c1   m2   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span
Nin0    m2   c0   m1   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span
Nin2    m1   c2   m0   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span
Nin4    m0   c4   sn   vdd pmos_rvt l=20n nfin=2000 ; 5 to 17 ohm closed, each closed one adds Ron to the span

Nsl0    sn   c0   l0   vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V
Nsl1    l0   c1   l1   vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V
Nsl2    l1   c2   l2   vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V
Nsl3    l2   c3   l3   vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V
Nsl4    l3   c4   l4   vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V
Nsl5    l4   c5   bot  vss nmos_slvt l=20n nfin=1000 ; 7 to 43 ohm closed at 0.29 to 0.47 V

* ---------------------------------------------------------------------------
* Code 0 detect
* ---------------------------------------------------------------------------
* Ratioed NOR, so zero is high only at code 0. The load draws vdd/700 kohm
* (1 uA) in every other code.
Rzero   zero vdd  {700k*rscale}
Nz0     zero c0   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV
Nz1     zero c1   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV
Nz2     zero c2   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV
Nz3     zero c3   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV
Nz4     zero c4   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV
Nz5     zero c5   vss  vss nmos_lvt  l=20n nfin=1 ; pulls 1 uA to a few mV

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* At code 0 the closed inner switches leave about 6 Ron of string current
* between sp and sn, so both outputs are then taken from sp through switches
* that carry no DC current. That makes code 0 an exact zero at every corner.
Nop     thp  vss  sp   vdd pmos_slvt l=20n nfin=4 ; always on, matches Non
Non     thn  zero sn   vdd pmos_slvt l=20n nfin=4 ; no DC current, 2 to 7 kohm settles 200 fF
Noz     thn  zero sp   vss nmos_slvt l=20n nfin=2 ; no DC current, 11 to 21 kohm at 0.47 V

* ---------------------------------------------------------------------------
* Kickback hold and wiring
* ---------------------------------------------------------------------------
Chp     thp  vss  {200f*cscale}
Chn     thn  vss  {200f*cscale}

Cwtop   top  vss {0.15f*wscale}
Cwu4    u4   vss {0.15f*wscale}
Cwu3    u3   vss {0.15f*wscale}
Cwu2    u2   vss {0.15f*wscale}
Cwu1    u1   vss {0.15f*wscale}
Cwu0    u0   vss {0.15f*wscale}
Cwsp    sp   vss {0.15f*wscale}
Cwm4    m4   vss {0.15f*wscale}
Cwm3    m3   vss {0.15f*wscale}
Cwm2    m2   vss {0.15f*wscale}
Cwm1    m1   vss {0.15f*wscale}
Cwm0    m0   vss {0.15f*wscale}
Cwsn    sn   vss {0.15f*wscale}
Cwl0    l0   vss {0.15f*wscale}
Cwl1    l1   vss {0.15f*wscale}
Cwl2    l2   vss {0.15f*wscale}
Cwl3    l3   vss {0.15f*wscale}
Cwl4    l4   vss {0.15f*wscale}
Cwbot   bot  vss {0.15f*wscale}
Cwc0b   c0b  vss {0.15f*wscale}
Cwc1b   c1b  vss {0.15f*wscale}
Cwc2b   c2b  vss {0.15f*wscale}
Cwc3b   c3b  vss {0.15f*wscale}
Cwc4b   c4b  vss {0.15f*wscale}
Cwc5b   c5b  vss {0.15f*wscale}
Cwzero  zero vss {0.15f*wscale}
Cwthp   thp  vss {0.15f*wscale}
Cwthn   thn  vss {0.15f*wscale}

.ends rx_dac
