* ---------------------------------------------------------------------------
* slicer.sp : slicer resolve time with deserialiser load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
Vsupply vdd 0 {vdd}

* 20 ps pulse edges sharpened by an inverter pair, as from clk_c2c
Vclock  ckin 0  pulse(0 {vdd} 40p 20p 20p 42.5p 125p)
Nckp1   ckm  ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn1   ckm  ckin 0   0   nmos_lvt l=20n nfin=4
Nckp2   ck   ckm  vdd vdd pmos_lvt l=20n nfin=24
Nckn2   ck   ckm  0   0   nmos_lvt l=20n nfin=16
Cckm    ckm  0 {0.15f*wscale}
Cck     ck   0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Data from the amplifier
* ---------------------------------------------------------------------------
* The common mode is 0.671 vdd (0.47 V at 0.7 V). Each level is applied at
* the falling edge of ck, so it has settled through 400 ohm by the next
* rising edge. Cycles are -20, +20, -20, +2, -2, +540 and -540 mV.
.param cm={0.671*vdd}
Vinp    srcp 0 pwl(0 {cm-0.010}
+                  125p {cm-0.010}  145p {cm+0.010}
+                  250p {cm+0.010}  270p {cm-0.010}
+                  375p {cm-0.010}  395p {cm+0.001}
+                  500p {cm+0.001}  520p {cm-0.001}
+                  625p {cm-0.001}  645p {cm+0.270}
+                  750p {cm+0.270}  770p {cm-0.270})
Vinn    srcn 0 pwl(0 {cm+0.010}
+                  125p {cm+0.010}  145p {cm-0.010}
+                  250p {cm-0.010}  270p {cm+0.010}
+                  375p {cm+0.010}  395p {cm-0.001}
+                  500p {cm-0.001}  520p {cm+0.001}
+                  625p {cm+0.001}  645p {cm-0.270}
+                  750p {cm-0.270}  770p {cm+0.270})
Rsrcp   srcp inp {400*rscale}
Rsrcn   srcn inn {400*rscale}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdac    0 0 0 0 0 0 thp thn vdd 0 rx_dac
Xslicer inp inn thp thn ck q qb vdd 0 rx_slicer

* ---------------------------------------------------------------------------
* Deserialiser load
* ---------------------------------------------------------------------------
* rx_des behind the slicer, its ck4 toggling on each falling edge of ck
* (as the divider on CKB does) and ck2 on each rising edge of ck4.
.subckt bench_driver in out vdd
Np1     mid  in   vdd vdd pmos_lvt l=20n nfin=2
Nn1     mid  in   0   0   nmos_lvt l=20n nfin=2
Np2     out  mid  vdd vdd pmos_lvt l=20n nfin=4
Nn2     out  mid  0   0   nmos_lvt l=20n nfin=4
Cmid    mid  0 {0.15f*wscale}
Cout    out  0 {0.15f*wscale}
.ends bench_driver

Vck4    src4  0 pulse(0 {vdd} 120p 20p 20p 105p 250p)
Vck4b   src4b 0 pulse({vdd} 0 120p 20p 20p 105p 250p)
Vck2    src2  0 pulse(0 {vdd} 120p 20p 20p 230p 500p)
Vck2b   src2b 0 pulse({vdd} 0 120p 20p 20p 230p 500p)
Xdrv4   src4  ck4  vdd bench_driver
Xdrv4b  src4b ck4b vdd bench_driver
Xdrv2   src2  ck2  vdd bench_driver
Xdrv2b  src2b ck2b vdd bench_driver

Xdes    q qb ck4 ck4b ck2 ck2b d0 d1 d2 d3 vdd 0 rx_des

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
tran 0.25p 1000p
let half = 0.5*v(vdd)[0]

* settle time of each cycle, the later of the q and qb crossings
let settle = vector(7)
let expect = vector(7) - 2*floor(vector(7)/2)
let n = 0
while n < 7
  let edge = n + 1
  let tck = 1
  meas tran tck when v(ck)=$&half rise=$&edge
  let tq = 1
  let tqb = 1
  if expect[n] > 0.5
    meas tran tq when v(q)=$&half rise=1 td=$&tck
    meas tran tqb when v(qb)=$&half fall=1 td=$&tck
  else
    meas tran tq when v(q)=$&half fall=1 td=$&tck
    meas tran tqb when v(qb)=$&half rise=1 td=$&tck
  end
  let later = tq
  if tqb > tq
    let later = tqb
  end
  let settle[n] = later - tck
  let n = n + 1
end

let resolve_ps = settle[1]*1e12
if settle[2] > settle[1]
  let resolve_ps = settle[2]*1e12
end
let resolve_rise_ps = settle[1]*1e12
let resolve_fall_ps = settle[2]*1e12
let settle_small_ps = settle[3]*1e12
if settle[4] > settle[3]
  let settle_small_ps = settle[4]*1e12
end
let settle_large_ps = settle[5]*1e12
if settle[6] < settle[5]
  let settle_large_ps = settle[6]*1e12
end
echo "resolve_ps = $&resolve_ps"
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
echo "settle_small_ps = $&settle_small_ps"
echo "settle_large_ps = $&settle_large_ps"
.endc
