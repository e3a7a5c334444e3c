* ---------------------------------------------------------------------------
* slicer.sp : slicer resolve time with deserialiser load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
Vsupply vdd 0 {vdd}

* 20 ps edges sharpened by an inverter pair, as from clk_c2c. Every source of
* the deck is a behavioural pwl, which sets no breakpoints, and each ends on a
* flat point because a B source extends its last segment.
Bclock  ckin  0  V=pwl(time, 0, 0,
+                  40p, 0,     60p, {vdd},  102.5p, {vdd},  122.5p, 0,
+                  165p, 0,    185p, {vdd}, 227.5p, {vdd},  247.5p, 0,
+                  290p, 0,    310p, {vdd}, 352.5p, {vdd},  372.5p, 0,
+                  415p, 0,    435p, {vdd}, 477.5p, {vdd},  497.5p, 0,
+                  540p, 0,    560p, {vdd}, 602.5p, {vdd},  622.5p, 0,
+                  665p, 0,    685p, {vdd}, 727.5p, {vdd},  747.5p, 0,
+                  790p, 0,    810p, {vdd}, 852.5p, {vdd},  872.5p, 0,
+                  1n, 0)
Nckp1   ckm  ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn1   ckm  ckin 0   0   nmos_lvt l=20n nfin=4
Nckp2   ck   ckm  vdd vdd pmos_lvt l=20n nfin=24
Nckn2   ck   ckm  0   0   nmos_lvt l=20n nfin=16
Cckm    ckm  0 {0.15f*wscale}
Cck     ck   0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Front end at rest
* ---------------------------------------------------------------------------
* rx_term and rx_amp with the pad held at vdd/2 through the driver's 50 ohm.
* Their outp level is the lane's common mode at the slicer, and rx_term's
* replica reference is the one that the DAC takes.
Vrest   drive 0 {vdd/2}
Rdrive  drive pad {50*rscale}
Xterm   pad tap ref vdd 0 rx_term
Xamp    tap ref restp restn vdd 0 rx_amp

* ---------------------------------------------------------------------------
* Data from the amplifier
* ---------------------------------------------------------------------------
* As in the lane, inp rests at rx_amp's outp level and the signal moves inn
* alone, each through one 260 ohm load of rx_amp. The level cm is set from
* the operating point of the front end above before any transient. Each
* level is applied at the falling edge of ck, so it has settled by the next
* rising edge. Cycles are -20, +20, -20, +2, -2, +150 and -150 mV, the last
* two above the lane's largest data level at ff_hr, and the aperture runs
* below turn them off with main = 0.
.param cm={0.65*vdd}
.param main=1
Vinp    srcp  0  {cm}
Binn    srcn  0  V=pwl(time, 0, {cm+0.020*main},
+                  125p, {cm+0.020*main},  145p, {cm-0.020*main},
+                  250p, {cm-0.020*main},  270p, {cm+0.020*main},
+                  375p, {cm+0.020*main},  395p, {cm-0.002*main},
+                  500p, {cm-0.002*main},  520p, {cm+0.002*main},
+                  625p, {cm+0.002*main},  645p, {cm-0.150*main},
+                  750p, {cm-0.150*main},  770p, {cm+0.150*main},
+                  1n,   {cm+0.150*main})
* Aperture step, zero in the resolve cycles. The first decision is taken at
* prev, then the input moves to -level and steps to +level at tstep with a
* 10 ps edge, all of it on inn.
.param prev=0 level=0 tstep=1n
Bstepn  stepn srcn V=pwl(time, 0, {-prev},  105p, {-prev},  120p, {level},
+                  {tstep-5p}, {level},  {tstep+5p}, {-level},  2n, {-level})
Rsrcp   srcp  inp {260*rscale}
Rsrcn   stepn inn {260*rscale}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdac    0 0 0 0 0 0 ref thp thn vdd 0 rx_dac
Xslicer inp inn thp thn ck q qb vdd 0 rx_slicer

* The output latch holds at DC, and an operating point at its midpoint fails
* with the tail halved at ff and 0 C, so it starts in the state that the first
* decision leaves.
.nodeset v(q)=0 v(qb)={vdd}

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

Bck4    src4  0  V=pwl(time, 0, 0,          120p, 0,      140p, {vdd},
+                  245p, {vdd},  265p, 0,      370p, 0,      390p, {vdd},
+                  495p, {vdd},  515p, 0,      620p, 0,      640p, {vdd},
+                  745p, {vdd},  765p, 0,      870p, 0,      890p, {vdd},  1n, {vdd})
Bck4b   src4b 0  V=pwl(time, 0, {vdd},      120p, {vdd},  140p, 0,
+                  245p, 0,      265p, {vdd},  370p, {vdd},  390p, 0,
+                  495p, 0,      515p, {vdd},  620p, {vdd},  640p, 0,
+                  745p, 0,      765p, {vdd},  870p, {vdd},  890p, 0,      1n, 0)
Bck2    src2  0  V=pwl(time, 0, 0,          120p, 0,      140p, {vdd},
+                  370p, {vdd},  390p, 0,      620p, 0,      640p, {vdd},
+                  870p, {vdd},  890p, 0,      1n, 0)
Bck2b   src2b 0  V=pwl(time, 0, {vdd},      120p, {vdd},  140p, 0,
+                  370p, 0,      390p, {vdd},  620p, {vdd},  640p, 0,
+                  870p, 0,      890p, {vdd},  1n, {vdd})
Xdrv4   src4  ck4  vdd bench_driver
Xdrv4b  src4b ck4b vdd bench_driver
Xdrv2   src2  ck2  vdd bench_driver
Xdrv2b  src2b ck2b vdd bench_driver

Xdes    q qb ck4 ck4b ck2 ck2b d0 d1 d2 d3 vdd 0 rx_des

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
* second rising edge of ck, kept for the aperture grid
let clock = 0
let centre = 0
let lane_cm = 0

* lane's common mode from the front end at rest
op
let const.lane_cm = v(restp)
alterparam cm = $&const.lane_cm
reset

tran 0.5p 900p
let half = 0.5*v(vdd)[0]

* settle time of each cycle, the later of the q and qb crossings. The first
* cycle starts from the NOR latch's metastable operating point (q = qb), so
* its crossings depend on rounding and it is not measured.
let settle = vector(7)
let expect = vector(7) - 2*floor(vector(7)/2)
let n = 1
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

* centre of the first aperture bracket, in cells, from the resolve time
let const.centre = floor(1.4*resolve_ps + 9)

* ---------------------------------------------------------------------------
* Input common mode
* ---------------------------------------------------------------------------
* Mean of the two pins at the rising edges of the 20 mV cycles, where the
* signal is +20 and -20 mV, beside rx_amp's outp level at rest.
let half = 0.5*v(vdd)[0]
meas tran cm_edge1 when v(ck)=$&half rise=2
meas tran cm_edge2 when v(ck)=$&half rise=3
meas tran cm_p1 find v(inp) at=$&cm_edge1
meas tran cm_n1 find v(inn) at=$&cm_edge1
meas tran cm_p2 find v(inp) at=$&cm_edge2
meas tran cm_n2 find v(inn) at=$&cm_edge2
let cm_deck_v = (cm_p1 + cm_n1 + cm_p2 + cm_n2)/4
let cm_lane_v = const.lane_cm
let cm_error_mv = (cm_deck_v - cm_lane_v)*1e3
echo "cm_deck_v = $&cm_deck_v"
echo "cm_lane_v = $&cm_lane_v"
echo "cm_error_mv = $&cm_error_mv"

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
* The step instant lies on a grid of 128 cells over 25 ps from 6 ps before
* the second clock edge of the resolve run. The first case searches 32 cells
* about 1.4 resolve_ps + 9, from which the flip lay 3 cells below to 6 above
* over the corners at 0 and 105 C (7 above at ss with the tail halved), and
* the second searches the four cells about the first case's flip. A search
* whose bracket end was never moved is repeated over the whole grid, or the
* 16 cells about the first case's flip, keeping an end already moved, and
* then over 160 to 240 ps, to avoid missing a flip outside the narrow bracket.
*
* Each run reads the decision held by the NOR latch at 270 ps on a 1 ps
* step, because a 2 ps step moved the flip by 0.1 ps at ss. With the tail
* halved the decision was still open at 250 ps, so the stop stays at 270 ps
* and an open decision is an error. The flip instant is the mean of the
* step's zero crossings at the two ends of the final cell less the mean of
* their clock crossings, which saves a run at the cell's middle.
setplot const
let cell = 0
let origin = 0
let low = 0
let high = 0
let moved_low = 0
let moved_high = 0
let middle = 0
let instant = 0
let final = 0
let found = 0
let tries = 0
let wins = 0
let flip_cell = 0
let wide_low = 0
let wide_high = 0
let flip_size = 0
let flip_origin = 0
let in_low = 0
let in_high = 0
let ck_low = 0
let ck_high = 0
let flip = vector(2)
let case = 0
alterparam main = 0
alterparam level = 0.02
foreach previous 0.1 -0.1
  alterparam prev = $previous
  let found = 0
  let tries = 0
  while found = 0

    * bracket of this try, in cells of its grid
    if tries = 0
      if case = 0
        let cell = 25p/128
        let origin = clock - 6p
        let low = centre - 16
        let high = centre + 16
        if low < 0
          let low = 0
        end
        if high > 128
          let high = 128
        end
      else
        let cell = flip_size
        let origin = flip_origin
        let low = flip_cell - 2
        let high = flip_cell + 2
      end
      let moved_low = 0
      let moved_high = 0
    end

    * the wider bracket on the same grid keeps an end that is already known
    if tries = 1
      let wide_low = 0
      let wide_high = 128
      if case = 1
        let wide_low = flip_cell - 7
        let wide_high = flip_cell + 9
      end
      if moved_low = 0
        let low = wide_low
      end
      if moved_high = 0
        let high = wide_high
      end
    end
    if tries = 2
      let cell = 80p/512
      let origin = 160p
      let low = 0
      let high = 512
      let moved_low = 0
      let moved_high = 0
    end

    * bisection on whole cells
    while const.high - const.low > 1
      let const.middle = floor((const.low + const.high)/2)
      let const.instant = const.origin + const.middle*const.cell
      alterparam tstep = $&const.instant
      reset
      tran 1p 270p
      let const.final = length(v(q)) - 1
      let const.wins = v(q)[const.final] - v(qb)[const.final]
      if abs(const.wins) < 0.5*v(vdd)[0]
        echo "error: decision not latched at the end of a bisection run"
      end
      let half = 0.5*v(vdd)[0]
      meas tran m.ck when v(ck)=$&half rise=2
      let difference = v(inp) - v(inn)
      meas tran m.in when difference=0 cross=1 td=150p
      if const.wins > 0
        let const.low = const.middle
        let const.moved_low = 1
        let const.in_low = m.in
        let const.ck_low = m.ck
      else
        let const.high = const.middle
        let const.moved_high = 1
        let const.in_high = m.in
        let const.ck_high = m.ck
      end
    end
    setplot const

    let found = moved_low * moved_high
    if tries = 2
      if moved_low = 0
        echo "error: flip instant before its bracket"
      end
      if moved_high = 0
        echo "error: flip instant after its bracket"
      end
      let found = 1
    end
    let tries = tries + 1
  end

  let flip_cell = low
  let flip_size = cell
  let flip_origin = origin
  let flip[case] = (in_low + in_high)/2 - (ck_low + ck_high)/2
  let case = case + 1
end
let aperture_ps = mean(flip)*1e12
let memory_ps = abs(flip[0] - flip[1])*1e12
echo "aperture_ps = $&aperture_ps"
echo "memory_ps = $&memory_ps"
.endc
