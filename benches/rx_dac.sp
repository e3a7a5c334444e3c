* ---------------------------------------------------------------------------
* rx_dac.sp : threshold DAC transfer and slicer thresholds
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
Vsupply vdd 0 {vdd}

Vclock  ckin 0  pulse(0 {vdd} 40p 20p 20p 42.5p 125p)
Nckp1   ckm  ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn1   ckm  ckin 0   0   nmos_lvt l=20n nfin=4
Nckp2   ck   ckm  vdd vdd pmos_lvt l=20n nfin=24
Nckn2   ck   ckm  0   0   nmos_lvt l=20n nfin=16
Cckm    ckm  0 {0.15f*wscale}
Cck     ck   0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Code lines
* ---------------------------------------------------------------------------
* Each bit is set by altering its source and buffered by two inverters.
Vbit0   b0 0 0
Vbit1   b1 0 0
Vbit2   b2 0 0
Vbit3   b3 0 0
Vbit4   b4 0 0
Vbit5   b5 0 0
.subckt bench_buffer in out vdd
Np1     mid  in   vdd vdd pmos_lvt l=20n nfin=1
Nn1     mid  in   0   0   nmos_lvt l=20n nfin=1
Np2     out  mid  vdd vdd pmos_lvt l=20n nfin=1
Nn2     out  mid  0   0   nmos_lvt l=20n nfin=1
Cmid    mid  0 {0.15f*wscale}
Cout    out  0 {0.15f*wscale}
.ends bench_buffer
Xbuf0   b0 c0 vdd bench_buffer
Xbuf1   b1 c1 vdd bench_buffer
Xbuf2   b2 c2 vdd bench_buffer
Xbuf3   b3 c3 vdd bench_buffer
Xbuf4   b4 c4 vdd bench_buffer
Xbuf5   b5 c5 vdd bench_buffer

* ---------------------------------------------------------------------------
* DAC and slicer
* ---------------------------------------------------------------------------
* The slicer inputs sit at 0.671 vdd behind the amplifier's 400 ohm.
.param cm={0.671*vdd}
Vinp    srcp 0 {cm}
Vinn    srcn 0 {cm}
Rsrcp   srcp inp {400*rscale}
Rsrcn   srcn inn {400*rscale}

Xdac    c0 c1 c2 c3 c4 c5 thp thn vdd 0 rx_dac
Xslicer inp inn thp thn ck q qb vdd 0 rx_slicer

* stand-in for the rx_des input latch
Nldp    ld   q   vdd vdd pmos_lvt l=20n nfin=2
Nldn    ld   q   0   0   nmos_lvt l=20n nfin=2
Nlbp    lb   qb  vdd vdd pmos_lvt l=20n nfin=2
Nlbn    lb   qb  0   0   nmos_lvt l=20n nfin=2
Cld     ld   0 {0.15f*wscale}
Clb     lb   0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
* loop state lives in the const plot, because every op and tran opens a
* new plot
setplot const
let supply = 0
let cm = 0
let diff = vector(64)
let code = 0
let bit = 0
let level = 0
let dac_zero_uv = 0
let dac_cm_mv = 0
let low = 0
let high = 0
let middle = 0
let plus = 0
let minus = 0
let last = 0
let threshold = 0
let lowest = 0
let highest = 0
let thresholds = vector(4)
let index = 0
op
let const.supply = v(vdd)
let const.cm = 0.671*supply

* transfer over all 64 codes
while code < 64
  let const.bit = 0
  while bit < 6
    let const.level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vbit$&bit dc = $&level
    let const.bit = bit + 1
  end
  op
  let const.diff[const.code] = v(thp) - v(thn)
  if code = 0
    let const.dac_zero_uv = (v(thp) - v(thn))*1e6
    let const.dac_cm_mv = 500*(v(thp) + v(thn))
  end
  let const.code = code + 1
end
setplot const

let dac_monotonic = 1
let step_min = 1
let step_max = 0
let code = 1
while code < 64
  let step = diff[code] - diff[code-1]
  if step <= 0
    let dac_monotonic = 0
  end
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let dac_full_scale_mv = diff[63]*1e3
let dac_lsb_mv = diff[63]/63*1e3
let dac_dnl_lsb = (step_max - step_min)/(diff[63]/63)
echo "dac_monotonic = $&dac_monotonic"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_full_scale_mv = $&dac_full_scale_mv"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_zero_uv = $&dac_zero_uv"
echo "dac_cm_mv = $&dac_cm_mv"

* ---------------------------------------------------------------------------
* Slicer thresholds
* ---------------------------------------------------------------------------
* Bisection on one evaluation from precharge. The bracket follows the DAC
* output of the code, because the threshold gain behind 400 ohm is about 1.0
* to 1.2, and the search stops at 0.5 mV. A result at either end of the
* bracket is reported as an error instead of a figure.
foreach target 0 16 32 63
  let const.bit = 0
  while bit < 6
    let const.level = supply*(floor($target/2^bit) - 2*floor($target/2^(bit+1)))
    alter vbit$&bit dc = $&level
    let const.bit = bit + 1
  end

  let const.low = 0.8*diff[$target] - 0.01
  let const.high = 1.5*diff[$target] + 0.01
  let const.lowest = low
  let const.highest = high
  while high - low > 0.0005
    let const.middle = (low + high)/2
    let const.plus = cm + middle/2
    let const.minus = cm - middle/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 0.5p 120p
        let const.last = length(v(q)) - 1
    if v(q)[last] > v(qb)[last]
      let const.high = middle
    else
      let const.low = middle
    end
  end
  setplot const

  if low = lowest
    echo "error: code $target threshold below its bracket"
  end
  if high = highest
    echo "error: code $target threshold above its bracket"
  end
  let const.threshold = 500*(low + high)
  echo "threshold_mv_code$target = $&threshold"
  let const.thresholds[const.index] = const.threshold
  let const.index = const.index + 1
end
setplot const

* ---------------------------------------------------------------------------
* Step referred to the slicer input
* ---------------------------------------------------------------------------
* Mean step over each span of codes between the thresholds above.
let spans = vector(3)
let spans[0] = (thresholds[1] - thresholds[0])/16
let spans[1] = (thresholds[2] - thresholds[1])/16
let spans[2] = (thresholds[3] - thresholds[2])/31
let step_mv_max = vecmax(spans)
let step_mv_min = vecmin(spans)
let threshold_full_scale_mv = thresholds[3] - thresholds[0]
let threshold_gain = threshold_full_scale_mv/dac_full_scale_mv
echo "step_mv_max = $&step_mv_max"
echo "step_mv_min = $&step_mv_min"
echo "threshold_full_scale_mv = $&threshold_full_scale_mv"
echo "threshold_gain = $&threshold_gain"
.endc
