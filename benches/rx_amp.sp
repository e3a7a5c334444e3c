* ---------------------------------------------------------------------------
* rx_amp.sp : receive pulse response, line to amplifier outputs
* ---------------------------------------------------------------------------

.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp

* ---------------------------------------------------------------------------
* Lane front end, one copy for each pulse polarity
* ---------------------------------------------------------------------------
.subckt rx_front src outp outn vdd_amp vdd vbench

* predrive
Npre1_n  srcb    src     0        0        nmos_lvt l=20n nfin=2
Npre1_p  srcb    src     vbench   vbench   pmos_lvt l=20n nfin=3
Npre2_n  in      srcb    0        0        nmos_lvt l=20n nfin=4
Npre2_p  in      srcb    vbench   vbench   pmos_lvt l=20n nfin=6
Csrcb    srcb    0       0.15f
Cin      in      0       0.15f

* driver, pads and line
Xdrv     in vbench vbench vbench vbench vbench vbench vbench vbench pad_tx vdd 0 tx_drv
Xesdtx   pad_tx  0       pad_esd
Xline    near_a  pad_tx  near_b  far_a  pad_rx  far_b  0  line8mm
Xesdrx   pad_rx  0       pad_esd

* quiet neighbours, matched at both ends
Rnear_a  near_a  0       50
Rnear_b  near_b  0       50
Rfar_a   far_a   0       50
Rfar_b   far_b   0       50

* receiver
Xterm    pad_rx  tap  ref  vdd  0  rx_term
Xamp     tap  ref  outp  outn  vdd_amp  0  rx_amp

* Slicers are held in evaluation (ck high), where the input pairs show their
* full gate capacitance, so the pulse response carries no kickback.
Xdac     0 0 0 0 0 0  ref  thp  thn  vbench  0  rx_dac
Xdeven   outp outn thp thn vbench qde qdeb vbench 0 rx_slicer
Xdodd    outp outn thp thn vbench qdo qdob vbench 0 rx_slicer
Xeeven   outp outn thp thn vbench qee qeeb vbench 0 rx_slicer
Xeodd    outp outn thp thn vbench qeo qeob vbench 0 rx_slicer
Cwirep   outp    0       2f
Cwiren   outn    0       2f
.ends rx_front

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vbench  vbench   0  {vdd}
Vamp_p  vdda_p   0  {vdd}
Vamp_n  vdda_n   0  {vdd}

* +1 from a low baseline, -1 from a high one, 20 ps edges
Vpos  src_p  0  pwl(0 0      300p 0      320p {vdd}  362.5p {vdd}  382.5p 0)
Vneg  src_n  0  pwl(0 {vdd}  300p {vdd}  320p 0      362.5p 0      382.5p {vdd})

Xpos  src_p  outp_p  outn_p  vdda_p  vdd  vbench  rx_front
Xneg  src_n  outp_n  outn_n  vdda_n  vdd  vbench  rx_front

.control
tran 0.25p 1.4n
linearize v(outp_p) v(outn_p) v(outp_n) v(outn_n) v(vdd) i(vamp_p) i(vamp_n) v(xpos.tap) v(xneg.tap) v(xpos.ref) v(xpos.pad_rx) v(xneg.pad_rx)

* ---------------------------------------------------------------------------
* Pulse responses
* ---------------------------------------------------------------------------
* Both are in symbol units (half the excursion from their own baseline), so
* h0 compares directly with the data level that the DAC must reach.
let step = 0.25e-12
let ui = 250
let base = 1160
let vdp = v(outp_p) - v(outn_p)
let vdn = v(outp_n) - v(outn_n)
let hpos = (vdp - vdp[base]) / 2
let hneg = (vdn[base] - vdn) / 2
let hmean = (hpos + hneg) / 2
let count = length(hmean)
let tpos = (v(xpos.tap) - v(xpos.tap)[base]) / 2
let tneg = (v(xneg.tap)[base] - v(xneg.tap)) / 2

* peaks and leading edges
let k = base
let kpk = base
let kpos = base
let kneg = base
while k < count
  if hmean[k] > hmean[kpk]
    let kpk = k
  end
  if hpos[k] > hpos[kpos]
    let kpos = k
  end
  if hneg[k] > hneg[kneg]
    let kneg = k
  end
  let k = k + 1
end
let k = base
let epos = -1
let eneg = -1
while k < kpk
  if epos < 0
    if hpos[k] > hpos[kpos] / 2
      let epos = k
    end
  end
  if eneg < 0
    if hneg[k] > hneg[kneg] / 2
      let eneg = k
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Mueller-Muller point
* ---------------------------------------------------------------------------
* The loop settles where h(-1) - h(+1) rises through zero. A flat pulse top
* can give several such points, so all are counted and the first is kept.
let kmm = -1
let locks = 0
let k = kpk - ui
while k < kpk + ui
  let g0 = hmean[k - ui] - hmean[k + ui]
  let g1 = hmean[k + 1 - ui] - hmean[k + 1 + ui]
  if g0 <= 0
    if g1 > 0
      let locks = locks + 1
      if kmm < 0
        let kmm = k + g0 / (g0 - g1)
      end
    end
  end
  let k = k + 1
end
let klock = floor(kmm + 0.5)

* ---------------------------------------------------------------------------
* Peak-distortion eye of the pulse alone
* ---------------------------------------------------------------------------
let first = -1
let last = -1
let k = kpk - 1.5 * ui
while k <= kpk + 1.5 * ui
  let isi = 0
  let m = -3
  while m <= 12
    if m <> 0
      let j = k + m * ui
      if j >= base
        if j < count
          let isi = isi + abs(hmean[j])
        end
      end
    end
    let m = m + 1
  end
  if hmean[k] > isi
    if first < 0
      let first = k
    end
    let last = k
  end
  let k = k + 1
end

* cursors at the lock
let worst = 0
let m = -1
while m <= 8
  let j = klock + m * ui
  let gap = abs(hpos[j] - hneg[j])
  if gap > worst
    let worst = gap
  end
  let m = m + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let h0_mv = hmean[kpk] * 1e3
let h0_pos_mv = hpos[kpos] * 1e3
let h0_neg_mv = hneg[kneg] * 1e3
let hpre_mv = hmean[kpk - ui] * 1e3
let hpost_mv = hmean[kpk + ui] * 1e3
let mismatch_pct = (h0_pos_mv - h0_neg_mv) / h0_mv * 100
let tap_h0_pos_mv = vecmax(tpos) * 1e3
let tap_h0_neg_mv = vecmax(tneg) * 1e3
let tap_mismatch_pct = 2 * (tap_h0_pos_mv - tap_h0_neg_mv) / (tap_h0_pos_mv + tap_h0_neg_mv) * 100
let lock_mismatch_pct = worst / hmean[klock] * 100
let edge_skew_ps = (epos - eneg) * step * 1e12
let mm_ps = (kmm - kpk) * step * 1e12
let h0_lock_mv = hmean[klock] * 1e3
let hpre_lock_mv = hmean[klock - ui] * 1e3
let hpost_lock_mv = hmean[klock + ui] * 1e3
let eye_width_ps = (last - first) * step * 1e12
let centre_ps = ((first + last) / 2 - kpk) * step * 1e12
let mm_from_centre_ps = mm_ps - centre_ps
let cm_mv = (v(outp_p)[base] + v(outn_p)[base] + v(outp_n)[base] + v(outn_n)[base]) / 4 * 1e3
let outp_mv = v(outp_p)[base] * 1e3
let outn_low_mv = v(outn_n)[base] * 1e3
let outn_high_mv = v(outn_p)[base] * 1e3
let tap_low_mv = v(xpos.tap)[base] * 1e3
let tap_high_mv = v(xneg.tap)[base] * 1e3
let pad_low_mv = v(xpos.pad_rx)[base] * 1e3
let pad_high_mv = v(xneg.pad_rx)[base] * 1e3
let ref_mv = v(xpos.ref)[base] * 1e3
let power_mw = -v(vdd)[base] * (i(vamp_p)[base] + i(vamp_n)[base]) / 2 * 1e3

echo "h0_mv = $&h0_mv"
echo "h0_pos_mv = $&h0_pos_mv"
echo "h0_neg_mv = $&h0_neg_mv"
echo "hpre_mv = $&hpre_mv"
echo "hpost_mv = $&hpost_mv"
echo "mismatch_pct = $&mismatch_pct"
echo "tap_h0_pos_mv = $&tap_h0_pos_mv"
echo "tap_h0_neg_mv = $&tap_h0_neg_mv"
echo "tap_mismatch_pct = $&tap_mismatch_pct"
echo "edge_skew_ps = $&edge_skew_ps"
echo "mm_ps = $&mm_ps"
echo "mm_points = $&locks"
echo "h0_lock_mv = $&h0_lock_mv"
echo "hpre_lock_mv = $&hpre_lock_mv"
echo "hpost_lock_mv = $&hpost_lock_mv"
echo "lock_mismatch_pct = $&lock_mismatch_pct"
echo "eye_centre_ps = $&centre_ps"
echo "mm_from_centre_ps = $&mm_from_centre_ps"
echo "pulse_eye_width_ps = $&eye_width_ps"
echo "cm_mv = $&cm_mv"
echo "outp_mv = $&outp_mv"
echo "outn_low_mv = $&outn_low_mv"
echo "outn_high_mv = $&outn_high_mv"
echo "pad_low_mv = $&pad_low_mv"
echo "pad_high_mv = $&pad_high_mv"
echo "tap_low_mv = $&tap_low_mv"
echo "tap_high_mv = $&tap_high_mv"
echo "ref_mv = $&ref_mv"
echo "power_mw = $&power_mw"

write rx_amp_pulse.raw time hpos hneg hmean v(outp_p) v(outn_p) v(outp_n) v(outn_n) v(xpos.tap) v(xneg.tap)
.endc
.end
