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
* rising edge. Cycles are -20, +20, -20, +2, -2, +540 and -540 mV, and the
* aperture runs below turn them off with main = 0.
.param cm={0.671*vdd}
.param main=1
Vinp    srcp 0 pwl(0 {cm-0.010*main}
+                  125p {cm-0.010*main}  145p {cm+0.010*main}
+                  250p {cm+0.010*main}  270p {cm-0.010*main}
+                  375p {cm-0.010*main}  395p {cm+0.001*main}
+                  500p {cm+0.001*main}  520p {cm-0.001*main}
+                  625p {cm-0.001*main}  645p {cm+0.270*main}
+                  750p {cm+0.270*main}  770p {cm-0.270*main})
Vinn    srcn 0 pwl(0 {cm+0.010*main}
+                  125p {cm+0.010*main}  145p {cm-0.010*main}
+                  250p {cm-0.010*main}  270p {cm+0.010*main}
+                  375p {cm+0.010*main}  395p {cm-0.001*main}
+                  500p {cm-0.001*main}  520p {cm+0.001*main}
+                  625p {cm+0.001*main}  645p {cm-0.270*main}
+                  750p {cm-0.270*main}  770p {cm+0.270*main})

* Aperture step, zero in the resolve cycles. The first decision is taken at
* prev, then the input moves to -level and steps to +level at tstep with a
* 10 ps edge. Both sources add to the levels above.
.param prev=0 level=0 tstep=1n
Vstepp  stepp srcp pwl(0 {prev/2}  105p {prev/2}  120p {-level/2}  {tstep-5p} {-level/2}  {tstep+5p} {level/2})
Vstepn  stepn srcn pwl(0 {-prev/2} 105p {-prev/2} 120p {level/2}   {tstep-5p} {level/2}   {tstep+5p} {-level/2})
Rsrcp   stepp inp {400*rscale}
Rsrcn   stepn inn {400*rscale}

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
* second rising edge of ck, kept for the aperture bracket
let clock = 0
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
  if n = 1
    let const.clock = tck
  end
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

* ---------------------------------------------------------------------------
* Aperture and memory
* ---------------------------------------------------------------------------
* A 20 mV rising step is moved across the second clock edge by bisection,
* after a first decision of +100 or -100 mV. The flip instant is where the
* step crosses zero at the slicer pins when it decides half the time.
* aperture_ps is the mean flip instant after ck crosses mid-rail, and
* memory_ps is the shift of the flip instant between the two previous
* decisions.
*
* The first case searches 25 ps about the second clock edge of the resolve
* run, and the second searches the 16 cells of the first case's final bracket
* around its flip, so the cases take seven and four runs on the grid of the
* first. A search whose bracket end was never moved is repeated over 160 to
* 240 ps, to avoid missing a flip that lies outside the narrow bracket. The
* bisection runs read only the decision held by the NOR latch at 270 ps, so
* they take a 1 ps step. With the tail halved the decision was still open at
* 250 ps, so the stop stays at 270 ps and an open decision is an error. The
* last run of each case reads the pins at 0.5 ps and stops 30 ps after the step.
setplot const
let early = 0
let late = 0
let first = 0
let last = 0
let middle = 0
let final = 0
let found = 0
let tries = 0
let flip = vector(2)
let case = 0
let wins = 0
let tck = 0
let tin = 0
let stop = 0
alterparam main = 0
alterparam level = 0.02
foreach previous 0.1 -0.1
  alterparam prev = $previous
  if case = 0
    let first = clock - 6p
    let last = clock + 19p
  else
    let first = early - 7*(late - early)
    let last = late + 8*(late - early)
  end
  let found = 0
  let tries = 0
  while found = 0
    let const.early = const.first
    let const.late = const.last
    while const.late - const.early > 0.2p
      let const.middle = (const.early + const.late)/2
      alterparam tstep = $&const.middle
      reset
      tran 1p 270p
      let const.final = length(v(q)) - 1
      let const.wins = v(q)[const.final] - v(qb)[const.final]
      if abs(const.wins) < 0.5*v(vdd)[0]
        echo "error: decision not latched at the end of a bisection run"
      end
      if const.wins > 0
        let const.early = const.middle
      else
        let const.late = const.middle
      end
    end
    setplot const
    let found = 1
    if early = first
      let found = 0
    end
    if late = last
      let found = 0
    end
    if tries > 0
      if early = 160p
        echo "error: flip instant before its bracket"
      end
      if late = 240p
        echo "error: flip instant after its bracket"
      end
      let found = 1
    end
    let first = 160p
    let last = 240p
    let tries = tries + 1
  end

  let const.middle = (const.early + const.late)/2
  alterparam tstep = $&const.middle
  let const.stop = const.middle + 30p
  reset
  tran 0.5p $&const.stop
  let half = 0.5*v(vdd)[0]
  meas tran m.ck when v(ck)=$&half rise=2
  let difference = v(inp) - v(inn)
  meas tran m.in when difference=0 cross=1 td=150p
  let const.tck = m.ck
  let const.tin = m.in
  setplot const
  let flip[case] = tin - tck
  let case = case + 1
end
let aperture_ps = mean(flip)*1e12
let memory_ps = abs(flip[0] - flip[1])*1e12
echo "aperture_ps = $&aperture_ps"
echo "memory_ps = $&memory_ps"
.endc
