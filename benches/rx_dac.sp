* ---------------------------------------------------------------------------
* rx_dac.sp : error slicer threshold, driven as in the lane
* ---------------------------------------------------------------------------
.include $ROOT/benches/bench.inc

* ---------------------------------------------------------------------------
* Supplies and front end
* ---------------------------------------------------------------------------
Vsupply vdd    0 {vdd}
Vbench  vbench 0 {vdd}

* pad at rest behind the line's 50 ohm
Vpad    padsrc 0 {vdd/2}
Rpad    padsrc pad 50
Xterm   pad tap ref vdd 0 rx_term
Xamp    tap ref dp outn vdd 0 rx_amp

* dn comes from a source behind rx_amp's 260 ohm load, because the threshold
* at code 63 lies beyond the swing that the amplifier's own outn can reach.
Vdn     dnsrc 0 {0.6*vdd}
Rdn     dnsrc dn {260*rscale}
Cdn     dn 0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------
* CKB starts in evaluation and falls as CK rises, as in the lane.
Vck     ckin  0 pulse(0 {vdd} 10p 20p 20p 42.5p 125p)
Vckb    ckbin 0 pulse({vdd} 0 10p 20p 20p 42.5p 125p)
Xbck    ckin  ck  vbench 0 bench_buf nout=16 pout=24
Xbckb   ckbin ckb vbench 0 bench_buf nout=16 pout=24

* ---------------------------------------------------------------------------
* Code lines
* ---------------------------------------------------------------------------
* Register inputs carry the complement of each bit, set by alter.
Vdac0_b dac0_b 0 {vdd}
Vdac1_b dac1_b 0 {vdd}
Vdac2_b dac2_b 0 {vdd}
Vdac3_b dac3_b 0 {vdd}
Vdac4_b dac4_b 0 {vdd}
Vdac5_b dac5_b 0 {vdd}
Xrdac0  dac0_b dac0 vbench 0 bench_reg
Xrdac1  dac1_b dac1 vbench 0 bench_reg
Xrdac2  dac2_b dac2 vbench 0 bench_reg
Xrdac3  dac3_b dac3 vbench 0 bench_reg
Xrdac4  dac4_b dac4 vbench 0 bench_reg
Xrdac5  dac5_b dac5 vbench 0 bench_reg
Xzero   vbench zero vbench 0 bench_reg

* ---------------------------------------------------------------------------
* DACs and slicers
* ---------------------------------------------------------------------------
Xdac_d  zero zero zero zero zero zero  ref thdp thdn  vdd 0 rx_dac
Xdac_e  dac0 dac1 dac2 dac3 dac4 dac5  ref thep then  vdd 0 rx_dac

Xslc_d0 dp dn thdp thdn ck  sd0 sd0b vdd 0 rx_slicer
Xslc_e0 dp dn thep then ck  se0 se0b vdd 0 rx_slicer
Xslc_d1 dp dn thdp thdn ckb sd1 sd1b vdd 0 rx_slicer
Xslc_e1 dp dn thep then ckb se1 se1b vdd 0 rx_slicer

* rx_des input stand-ins
.subckt des_pin q qb vdd vss
Nqp     lq   q    vdd vdd pmos_lvt l=20n nfin=2
Nqn     lq   q    vss vss nmos_lvt l=20n nfin=2
Nbp     lb   qb   vdd vdd pmos_lvt l=20n nfin=2
Nbn     lb   qb   vss vss nmos_lvt l=20n nfin=2
Clq     lq   vss  {0.15f*wscale}
Clb     lb   vss  {0.15f*wscale}
.ends des_pin
Xpd0    sd0 sd0b vdd 0 des_pin
Xpe0    se0 se0b vdd 0 des_pin
Xpd1    sd1 sd1b vdd 0 des_pin
Xpe1    se1 se1b vdd 0 des_pin

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
* loop state lives in the const plot, because every op and tran opens a
* new plot
setplot const
let supply = 0
let outp = 0
let level = 0
let levels = vector(6)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 48
let codes[4] = 63
let count = 5
let string = vector(5)
let bisected = vector(5)
let gain = 0
let guess = 0
let span = 0
let index = 0
let code = 0
let bit = 0
let low = 0
let high = 0
let lowest = 0
let highest = 0
let width = 0
let middle = 0
let source = 0
let last = 0
let swing = 0
let low_seen = 0
let high_seen = 0
let moves = 0
let searching = 0
let offset = 0
let zero = 0
let halfway = 0
let edge = 0
let moment = 0
let step = 0
let instants = 9
let spacing = 2e-12
let even = vector(45)
let odd = vector(45)
let paired = vector(5)

op
let const.supply = v(vdd)
let const.halfway = v(vdd)/2
let const.outp = v(dp)
let const.offset = (v(thdp) - v(dp))*1e3
let const.zero = (v(thdn) - v(thdp))*1e6

* ---------------------------------------------------------------------------
* Error slicer threshold
* ---------------------------------------------------------------------------
* Bisection on one CK decision of the even error slicer from its operating
* point, with dn moved from the amplifier's outp level. The slicer reads 1
* while v(dp) - v(dn) > -T, and the search stops at 0.5 mV. The threshold
* rises more slowly than the DAC output at low codes, so five codes are
* bisected, and each bracket is guessed from the slope of the codes below
* it. A search that never leaves one end of its bracket moves the bracket
* past that end and searches again, up to eight times. An unresolved
* decision is an error.
*
* The odd error slicer is bisected on its CKB decision in a bracket of
* 6 mV either side of the even one's threshold. The lane judges both against
* the pins at the clock's crossing plus the aperture, where the slicers'
* kickback has moved dp and dn, so on each flip point the deck prints
* v(dn) - v(dp) at 0 to 16 ps after the crossing. The reader takes the value
* at the aperture of the clock run. The odd runs last 180 ps, because at ss
* the odd decision had not latched at 150 ps.
while index < count
  let const.code = codes[index]
  let const.bit = 0
  while bit < 6
    let const.levels[const.bit] = supply*(1 - floor(code/2^bit) + 2*floor(code/2^(bit+1)))
    let const.bit = bit + 1
  end
  let level0 = levels[0]
  let level1 = levels[1]
  let level2 = levels[2]
  let level3 = levels[3]
  let level4 = levels[4]
  let level5 = levels[5]
  alter vdac0_b dc = $&level0
  alter vdac1_b dc = $&level1
  alter vdac2_b dc = $&level2
  alter vdac3_b dc = $&level3
  alter vdac4_b dc = $&level4
  alter vdac5_b dc = $&level5

  alter vdn dc = $&outp
  op
  let const.string[const.index] = v(then) - v(thep)
  if index = 0
    let const.low = -0.003
    let const.high = 0.003
  end
  if index = 1
    let const.span = string[1] - string[0]
    let const.low = bisected[0] + 0.4*span
    let const.high = bisected[0] + 1.1*span + 0.003
  end
  if index > 1
    let const.span = string[index] - string[index-1]
    let const.gain = (bisected[index-1] - bisected[index-2])/(string[index-1] - string[index-2])
    let const.guess = bisected[index-1] + gain*span
    let const.low = guess - 0.002
    let const.high = guess + 0.25*span + 0.003
  end
  let const.width = high - low
  let const.low_seen = 0
  let const.high_seen = 0
  let const.moves = 0
  let const.searching = 1
  while searching = 1
    let const.lowest = low
    let const.highest = high
    while high - low > 0.0005
      let const.middle = (low + high)/2
      let const.source = outp + middle
      alter vdn dc = $&source
      tran 1p 110p
      let const.last = length(v(se0)) - 1
      let const.swing = v(se0)[last] - v(se0b)[last]
      if abs(swing) < supply/2
        echo "error: code $&code decision unresolved at $&middle V"
      end
      if swing > 0
        let const.low = middle
        let const.low_seen = 1
      else
        let const.high = middle
        let const.high_seen = 1
      end
    end
    setplot const

    let const.searching = 0
    if low_seen = 0
      let const.low = lowest - width
      let const.searching = 1
    end
    if high_seen = 0
      let const.high = highest + width
      let const.searching = 1
    end
    let const.moves = moves + 1
    if moves > 8
      echo "error: code $&code threshold outside every bracket"
      let const.searching = 0
    end
  end
  let const.bisected[const.index] = (low + high)/2

  * pins at the even slicer's instants, on the threshold just found
  let const.source = outp + bisected[index]
  alter vdn dc = $&source
  tran 1p 110p
  let pins = v(dn) - v(dp)
  meas tran rise_ck when v(ck)=$&halfway rise=1
  let const.edge = rise_ck
  let const.step = 0
  while step < instants
    let const.moment = edge + step*spacing
    meas tran pin find pins at=$&moment
    let const.even[const.index*const.instants + const.step] = pin
    let const.step = step + 1
  end
  setplot const

  * odd error slicer on CKB, bisected near the even one's threshold
  let const.low = bisected[index] - 0.006
  let const.high = bisected[index] + 0.006
  let const.width = high - low
  let const.low_seen = 0
  let const.high_seen = 0
  let const.moves = 0
  let const.searching = 1
  while searching = 1
    let const.lowest = low
    let const.highest = high
    while high - low > 0.0005
      let const.middle = (low + high)/2
      let const.source = outp + middle
      alter vdn dc = $&source
      tran 1p 180p
      let const.last = length(v(se1)) - 1
      let const.swing = v(se1)[last] - v(se1b)[last]
      if abs(swing) < supply/2
        echo "error: code $&code odd decision unresolved at $&middle V"
      end
      if swing > 0
        let const.low = middle
        let const.low_seen = 1
      else
        let const.high = middle
        let const.high_seen = 1
      end
    end
    setplot const

    let const.searching = 0
    if low_seen = 0
      let const.low = lowest - width
      let const.searching = 1
    end
    if high_seen = 0
      let const.high = highest + width
      let const.searching = 1
    end
    let const.moves = moves + 1
    if moves > 8
      echo "error: code $&code odd threshold outside every bracket"
      let const.searching = 0
    end
  end
  let const.paired[const.index] = (low + high)/2

  * pins at the odd slicer's instants
  let const.source = outp + paired[index]
  alter vdn dc = $&source
  tran 1p 180p
  let pins = v(dn) - v(dp)
  meas tran rise_ckb when v(ckb)=$&halfway rise=1
  let const.edge = rise_ckb
  let const.step = 0
  while step < instants
    let const.moment = edge + step*spacing
    meas tran pin find pins at=$&moment
    let const.odd[const.index*const.instants + const.step] = pin
    let const.step = step + 1
  end
  setplot const

  let const.index = index + 1
end
setplot const

* Figures are printed after the last analysis, because ngspice's notes on
* standard error can land inside a line printed between analyses.
echo "dac_data_l_offset_mv = $&offset"
echo "dac_data_zero_uv = $&zero"
let index = 0
while index < count
  let code = codes[index]
  let level = bisected[index]*1e3
  echo "threshold_mv_code$&code = $&level"
  let level = string[index]*1e3
  echo "bisected_string_mv_code$&code = $&level"
  let level = paired[index]*1e3
  echo "odd_threshold_mv_code$&code = $&level"
  let step = 0
  while step < instants
    let delay = step*spacing*1e12
    let level = even[index*instants + step]*1e3
    echo pin_even_ps{$&delay}_mv_code$&code = $&level
    let level = odd[index*instants + step]*1e3
    echo pin_odd_ps{$&delay}_mv_code$&code = $&level
    let step = step + 1
  end
  let index = index + 1
end
.endc
