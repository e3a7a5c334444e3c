* ---------------------------------------------------------------------------
* rx_slicer.sp : StrongARM slicer with threshold pair
* ---------------------------------------------------------------------------
.subckt rx_slicer inp inn thp thn ck q qb vdd vss

* ---------------------------------------------------------------------------
* Evaluation
* ---------------------------------------------------------------------------
* The threshold pair is crossed against the signal pair (thn beside inp), so
* side a wins when inp - inn > thp - thn, and thp = thn is an exact zero.
* rvt keeps the pairs near weak inversion, which raises their gain over the
* latch and lowers the channel charge drawn from the amplifier.
Ntail   tail ck   vss vss nmos_lvt  l=20n nfin=32   ; sets integration time, 45 ps resolve at ss against 50
Nsigp   xa   inp  tail vss nmos_rvt  l=20n nfin=160 ; 2.0 mV sigma a device for the 15 mV 3 sigma budget
Nthrn   xa   thg  tail vss nmos_rvt  l=20n nfin=160 ; equal to Nsigp for unit threshold gain
Nsign   xb   inn  tail vss nmos_rvt  l=20n nfin=160 ; as Nsigp
Nthrp   xb   tpg  tail vss nmos_rvt  l=20n nfin=160 ; as Nthrn

* The signal pair draws its channel charge through rx_amp's 260 ohm loads.
* With the threshold gates held still by the DAC's 200 fF alone the
* threshold gain was 1.7, so 400 ohm in front of them lets the threshold
* pair lose its share of the signal at the clock edge as the signal pair does.
Rthn    thn  thg  {400*rscale}
Rthp    thp  tpg  {400*rscale}

* Integration capacitors. The pairs draw their channel charge through 260 to
* 400 ohm at the clock edge, which shrinks the signal seen in the first picoseconds.
* A longer integration lets the inputs recover before the latch fires.
Cinta   xa   vss {5f*cscale}
Cintb   xb   vss {5f*cscale}

* regenerative pair
Nlata   sa   sb   xa   vss nmos_slvt l=20n nfin=24  ; referred at 0.42 to 0.63 mV/mV, 2.1 to 3.2 mV a device
Nlatb   sb   sa   xb   vss nmos_slvt l=20n nfin=24  ; as Nlata
Nlpa    sa   sb   vdd  vdd pmos_slvt l=20n nfin=12  ; referred at 0.05 mV/mV, restores the losing side
Nlpb    sb   sa   vdd  vdd pmos_slvt l=20n nfin=12  ; as Nlpa

* precharge while ck is low
Npsa    sa   ck   vdd  vdd pmos_lvt  l=20n nfin=6   ; sa back to vdd well inside the 62 ps precharge
Npsb    sb   ck   vdd  vdd pmos_lvt  l=20n nfin=6   ; as Npsa
Npxa    xa   ck   vdd  vdd pmos_lvt  l=20n nfin=8   ; recharges xa, the pairs and the tail in the precharge
Npxb    xb   ck   vdd  vdd pmos_lvt  l=20n nfin=8   ; as Npxa
Npeq    xa   ck   xb   vdd pmos_lvt  l=20n nfin=8   ; as Npxa, equalises xa and xb (see below)

* At ss the side that was discharged is still 10 to 20 mV below vdd when ck
* rises, because the precharge also charges the pairs and the tail. The
* equaliser joins xa and xb through the precharge, so both sides start the
* next decision equal whatever the previous one was.

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* Inverters isolate sa and sb from the latch state, whose gate load would
* otherwise differ by side and leave a hysteresis of some 30 mV.
Nisp    sx   sa   vdd  vdd pmos_lvt  l=20n nfin=4   ; light load on sa, 0.35 fF at 58 aF/fin (delay tt lvt), 2:1 for a mid-rail trip
Nisn    sx   sa   vss  vss nmos_lvt  l=20n nfin=2   ; as Nisp
Nibp    sy   sb   vdd  vdd pmos_lvt  l=20n nfin=4   ; as Nisp
Nibn    sy   sb   vss  vss nmos_lvt  l=20n nfin=2   ; as Nisp

* NOR set-reset pair: sx and sy both return low in precharge, so q and qb
* hold the last decision through the next rising edge of ck.
Nqp1    q    sy   qm   vdd pmos_lvt  l=20n nfin=8   ; stacked pull-up, twice the pull-down
Nqp2    qm   qb   vdd  vdd pmos_lvt  l=20n nfin=8   ; as Nqp1
Nqn1    q    sy   vss  vss nmos_lvt  l=20n nfin=4   ; drives the rx_des input gate and keeper
Nqn2    q    qb   vss  vss nmos_lvt  l=20n nfin=4   ; as Nqn1
Nbp1    qb   sx   qbm  vdd pmos_lvt  l=20n nfin=8   ; as Nqp1
Nbp2    qbm  q    vdd  vdd pmos_lvt  l=20n nfin=8   ; as Nqp1
Nbn1    qb   sx   vss  vss nmos_lvt  l=20n nfin=4   ; as Nqn1
Nbn2    qb   q    vss  vss nmos_lvt  l=20n nfin=4   ; as Nqn1

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Ctail   tail vss {0.15f*wscale}
Cthg    thg  vss {0.15f*wscale}
Ctpg    tpg  vss {0.15f*wscale}
Cxa     xa   vss {0.15f*wscale}
Cxb     xb   vss {0.15f*wscale}
Csa     sa   vss {0.15f*wscale}
Csb     sb   vss {0.15f*wscale}
Csx     sx   vss {0.15f*wscale}
Csy     sy   vss {0.15f*wscale}
Cqm     qm   vss {0.15f*wscale}
Cqbm    qbm  vss {0.15f*wscale}
Cq      q    vss {0.15f*wscale}
Cqb     qb   vss {0.15f*wscale}

.ends rx_slicer
