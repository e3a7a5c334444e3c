* ---------------------------------------------------------------------------
* interp.sp : 64-code phase sweep through the forwarded-clock chain
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
.include $ROOT/benches/bench.inc
.include $ROOT/benches/clock_lane.inc

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vclk      vclk    0  {vdd}
Vpi       vpi     0  {vdd}
Vload     vload   0  {vdd}
Vnbr      vnbr    0  {vdd}
Vbench    vbench  0  {vdd}
Vslc      vslc    0  {vdd}
Vdes      vdes    0  {vdd}
Vdd       vdd     0  {vdd}

* ---------------------------------------------------------------------------
* Forwarded clock and quiet neighbours
* ---------------------------------------------------------------------------
* The 50% crossings of fc_src rise at 100 ps + k * 125 ps, the time origin
* shared with the lane deck.
Vfc       fc_src  0  pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vca       ca_src  0  0
Vcb       cb_src  0  0

* ---------------------------------------------------------------------------
* Code register inputs
* ---------------------------------------------------------------------------
* One line changes every 250 ps in the order of the register writes, code 0
* to 63 and back to 0, with a sign-only write after each corner code. The
* register inverts, so these are the complements of t0..t15, si and sq.
Vc_t0   t0_b   0  pwl(0 {vdd}  1500p {vdd}  1520p 0  9500p 0  9520p {vdd}  10000p {vdd}  10020p 0  18000p 0  18020p {vdd})
Vc_t1   t1_b   0  pwl(0 {vdd}  1750p {vdd}  1770p 0  9250p 0  9270p {vdd}  10250p {vdd}  10270p 0  17750p 0  17770p {vdd})
Vc_t2   t2_b   0  pwl(0 {vdd}  2000p {vdd}  2020p 0  9000p 0  9020p {vdd}  10500p {vdd}  10520p 0  17500p 0  17520p {vdd})
Vc_t3   t3_b   0  pwl(0 {vdd}  2250p {vdd}  2270p 0  8750p 0  8770p {vdd}  10750p {vdd}  10770p 0  17250p 0  17270p {vdd})
Vc_t4   t4_b   0  pwl(0 {vdd}  2500p {vdd}  2520p 0  8500p 0  8520p {vdd}  11000p {vdd}  11020p 0  17000p 0  17020p {vdd})
Vc_t5   t5_b   0  pwl(0 {vdd}  2750p {vdd}  2770p 0  8250p 0  8270p {vdd}  11250p {vdd}  11270p 0  16750p 0  16770p {vdd})
Vc_t6   t6_b   0  pwl(0 {vdd}  3000p {vdd}  3020p 0  8000p 0  8020p {vdd}  11500p {vdd}  11520p 0  16500p 0  16520p {vdd})
Vc_t7   t7_b   0  pwl(0 {vdd}  3250p {vdd}  3270p 0  7750p 0  7770p {vdd}  11750p {vdd}  11770p 0  16250p 0  16270p {vdd})
Vc_t8   t8_b   0  pwl(0 {vdd}  3500p {vdd}  3520p 0  7500p 0  7520p {vdd}  12000p {vdd}  12020p 0  16000p 0  16020p {vdd})
Vc_t9   t9_b   0  pwl(0 {vdd}  3750p {vdd}  3770p 0  7250p 0  7270p {vdd}  12250p {vdd}  12270p 0  15750p 0  15770p {vdd})
Vc_t10  t10_b  0  pwl(0 {vdd}  4000p {vdd}  4020p 0  7000p 0  7020p {vdd}  12500p {vdd}  12520p 0  15500p 0  15520p {vdd})
Vc_t11  t11_b  0  pwl(0 {vdd}  4250p {vdd}  4270p 0  6750p 0  6770p {vdd}  12750p {vdd}  12770p 0  15250p 0  15270p {vdd})
Vc_t12  t12_b  0  pwl(0 {vdd}  4500p {vdd}  4520p 0  6500p 0  6520p {vdd}  13000p {vdd}  13020p 0  15000p 0  15020p {vdd})
Vc_t13  t13_b  0  pwl(0 {vdd}  4750p {vdd}  4770p 0  6250p 0  6270p {vdd}  13250p {vdd}  13270p 0  14750p 0  14770p {vdd})
Vc_t14  t14_b  0  pwl(0 {vdd}  5000p {vdd}  5020p 0  6000p 0  6020p {vdd}  13500p {vdd}  13520p 0  14500p 0  14520p {vdd})
Vc_t15  t15_b  0  pwl(0 {vdd}  5250p {vdd}  5270p 0  5750p 0  5770p {vdd}  13750p {vdd}  13770p 0  14250p 0  14270p {vdd})
Vc_si   si_b   0  pwl(0 0  5500p 0  5520p {vdd}  14000p {vdd}  14020p 0)
Vc_sq   sq_b   0  pwl(0 0  9750p 0  9770p {vdd}  18250p {vdd}  18270p 0)

* ---------------------------------------------------------------------------
* Slicer clock loads
* ---------------------------------------------------------------------------
* Inputs are held 20 mV apart so that every slicer decides at once.
Vdata_p   data_p  0  0.48
Vdata_n   data_n  0  0.46
Vthr      thr     0  0.47
Xslc_d0   data_p data_n thr thr  ck   sq0 sqb0  vslc 0  rx_slicer
Xslc_e0   data_n data_p thr thr  ck   sq1 sqb1  vslc 0  rx_slicer
Xslc_d1   data_p data_n thr thr  ckb  sq2 sqb2  vslc 0  rx_slicer
Xslc_e1   data_n data_p thr thr  ckb  sq3 sqb3  vslc 0  rx_slicer
Cdes0     sq0   0  1f
Cdes1     sq1   0  1f
Cdes2     sq2   0  1f
Cdes3     sq3   0  1f

* first dividers, wired as in the lane
Xdiv4e    ckb   ck     ck4e  ck4eb  vdes 0  clk_div
Xretime   ck4e  ck     ckb    ck4o  ck4ob  vdes 0  clk_retime
Cdiv4e    ck4e  0  1f
Cdiv4eb   ck4eb 0  1f
Cdiv4o    ck4o  0  1f
Cdiv4ob   ck4ob 0  1f

* The operating point fails at ss (every node NaN) without a 1 Gohm shunt on
* every node, and 1e12 is not enough.
.option rshunt=1e9

.control
tran 1p 18.55n

* ---------------------------------------------------------------------------
* Phase of every register state
* ---------------------------------------------------------------------------
let period = 125e-12
let origin = 100e-12
let vmid = v(vdd)[0] / 2
let states = 69
let delay = vector(69)
let k = 0
while k < states
  let from = 1375e-12 + k * 250e-12
  meas tran tck when v(ck)=$&vmid rise=1 from=$&from
  let offset = tck - origin
  let delay[k] = offset - floor(offset / period) * period
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Settling after a write
* ---------------------------------------------------------------------------
* The first ck edge more than 15 ps after each write is compared with the
* edge used above. An edge that comes sooner than the converter delay after
* its write still belongs to the old code, so read interp_settle.txt by gap.
let settle = 0
let settle_gap = 0
let early_gap = 1
let gaps = vector(69)
let moves = vector(69)
let k = 1
while k < states
  let written = 1260e-12 + k * 250e-12
  let from = written + 15e-12
  meas tran tearly when v(ck)=$&vmid rise=1 from=$&from
  let offset = tearly - origin
  let move = offset - floor(offset / period) * period - delay[k]
  let move = move - floor(move / period + 0.5) * period
  let gap = tearly - written
  let gaps[k] = gap * 1e12
  let moves[k] = move * 1e12
  if abs(move) > settle
    let settle = abs(move)
    let settle_gap = gap
  end
  if gap < early_gap
    let early_gap = gap
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Code steps
* ---------------------------------------------------------------------------
* Code c sits at state c + floor(c/16), because each corner takes a second
* write. The wrap from 63 goes to state 68, which is code 0 again.
let steps = vector(64)
let table = vector(64)
let rising = 0
let falling = 0
let max_step = 0
let min_step = 1
let c = 0
while c < 64
  let a = c + floor(c / 16)
  let b = c + 1 + floor((c + 1) / 16)
  let move = delay[b] - delay[a]
  let move = move - floor(move / period + 0.5) * period
  let steps[c] = move
  if move > 0
    let rising = rising + 1
  end
  if move < 0
    let falling = falling + 1
  end
  if abs(move) > max_step
    let max_step = abs(move)
  end
  if abs(move) < min_step
    let min_step = abs(move)
  end
  let c = c + 1
end
let monotonic = 0
if rising = 64
  let monotonic = 1
end
if falling = 64
  let monotonic = 1
end

* sign-only writes should not move the clock
let sign_move = 0
let k = 16
while k < 68
  let move = delay[k + 1] - delay[k]
  let move = move - floor(move / period + 0.5) * period
  if abs(move) > sign_move
    let sign_move = abs(move)
  end
  let k = k + 17
end

* ---------------------------------------------------------------------------
* Path delay at code 0
* ---------------------------------------------------------------------------
* Each stage's crossing is searched from 30 ps before the one ahead of it,
* because the CR branch leads the amplifier and the interpolator adds almost
* no delay at code 0.
let damp = v(camp_p) - v(camp_n)
let dppf = v(ppf_ip) - v(ppf_in)
let dpin = v(ip) - v(in)
let dout = v(pi_p) - v(pi_n)
let start = origin + 8 * period
let before = start - period
meas tran pad_tx_avg avg v(cpad_tx) from=$&before to=$&start
meas tran pad_rx_avg avg v(cpad_rx) from=$&before to=$&start
meas tran amp_avg avg damp from=$&before to=$&start
let from = start - 30e-12
meas tran tbuf when v(fc_in)=$&vmid rise=1 from=$&from
let from = tbuf - 30e-12
meas tran tpad_tx when v(cpad_tx)=$&pad_tx_avg rise=1 from=$&from
let from = tpad_tx - 30e-12
meas tran tpad_rx when v(cpad_rx)=$&pad_rx_avg rise=1 from=$&from
let from = tpad_rx - 30e-12
meas tran tamp when damp=$&amp_avg rise=1 from=$&from
let from = tamp - 30e-12
meas tran tppf when dppf=0 rise=1 from=$&from
let from = tppf - 30e-12
meas tran tpin when dpin=0 rise=1 from=$&from
let from = tpin - 30e-12
meas tran tout when dout=0 rise=1 from=$&from
let from = tout - 30e-12
meas tran tck0 when v(ck)=$&vmid rise=1 from=$&from
let path_delay = tck0 - start
let tx_ps = (tpad_tx - start) * 1e12
let line_ps = (tpad_rx - tpad_tx) * 1e12
let amp_ps = (tamp - tpad_rx) * 1e12
let ppf_ps = (tppf - tamp) * 1e12
let lim_ps = (tpin - tppf) * 1e12
let pi_ps = (tout - tpin) * 1e12
let c2c_ps = (tck0 - tout) * 1e12
let turns = floor((path_delay - delay[0]) / period + 0.5)
let c = 0
let sum = delay[0] + turns * period
while c < 64
  let table[c] = sum
  let sum = sum + steps[c]
  let c = c + 1
end
let turn = sum - table[0]

* ---------------------------------------------------------------------------
* Levels, edges and duty cycle
* ---------------------------------------------------------------------------
let dqpin = v(qp) - v(qn)
let dpq = v(ppf_qp) - v(ppf_qn)
meas tran amp_pp pp damp from=1000p to=1250p
meas tran ppf_i_pp pp dppf from=1000p to=1250p
meas tran ppf_q_pp pp dpq from=1000p to=1250p
meas tran pin_i_pp pp dpin from=1000p to=1250p
meas tran pin_q_pp pp dqpin from=1000p to=1250p
meas tran pin_i_hi max dpin from=1000p to=1250p
meas tran pin_i_lo min dpin from=1000p to=1250p
meas tran pi_out_pp pp dout from=1000p to=1250p
meas tran lim_cm avg v(lim_ip) from=1000p to=1250p
meas tran pi_cm avg v(pi_p) from=1000p to=1250p
let v10 = pin_i_lo + 0.1 * (pin_i_hi - pin_i_lo)
let v90 = pin_i_lo + 0.9 * (pin_i_hi - pin_i_lo)
meas tran t10 when dpin=$&v10 rise=1 from=1000p
meas tran t90 when dpin=$&v90 rise=1 from=$&t10
let rise_ps = (t90 - t10) * 1e12

* duty cycle at every eighth code, high time over the nominal period
let duty_low = 100
let duty_high = 0
let c = 0
while c < 64
  let from = 1375e-12 + (c + floor(c / 16)) * 250e-12
  meas tran ck_rise when v(ck)=$&vmid rise=1 from=$&from
  meas tran ck_fall when v(ck)=$&vmid fall=1 from=$&ck_rise
  meas tran ckb_fall when v(ckb)=$&vmid fall=1 from=$&from
  meas tran ckb_rise when v(ckb)=$&vmid rise=1 from=$&ckb_fall
  let duty_ck = (ck_fall - ck_rise) / period * 100
  let duty_ckb = 100 - (ckb_rise - ckb_fall) / period * 100
  if duty_ck < duty_low
    let duty_low = duty_ck
  end
  if duty_ckb < duty_low
    let duty_low = duty_ckb
  end
  if duty_ck > duty_high
    let duty_high = duty_ck
  end
  if duty_ckb > duty_high
    let duty_high = duty_ckb
  end
  let c = c + 8
end

* ---------------------------------------------------------------------------
* Supply power of each block
* ---------------------------------------------------------------------------
* vclk feeds the driver, termination, amplifier copy and both limiters, and
* vpi feeds the interpolator of the bit with its converter.
meas tran i_clk avg i(vclk) from=1375p to=18.5n
meas tran i_pi avg i(vpi) from=1375p to=18.5n
meas tran i_load avg i(vload) from=1375p to=18.5n
let clk_mw = -i_clk * v(vdd)[0] * 1e3
let pi_mw = -i_pi * v(vdd)[0] * 1e3
let pi_load_mw = -i_load * v(vdd)[0] / 7 * 1e3

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let max_step_ps = max_step * 1e12
let min_step_ps = min_step * 1e12
let sign_step_ps = sign_move * 1e12
let turn_ps = turn * 1e12
let path_delay_ps = path_delay * 1e12
let settle_ps = settle * 1e12
let settle_gap_ps = settle_gap * 1e12
let early_gap_ps = early_gap * 1e12
let repeat_ps = (delay[68] - delay[0]) * 1e12
let amp_mv = amp_pp * 1e3
let ppf_i_mv = ppf_i_pp * 1e3
let ppf_q_mv = ppf_q_pp * 1e3
let pin_i_mv = pin_i_pp * 1e3
let pin_q_mv = pin_q_pp * 1e3
let pi_out_mv = pi_out_pp * 1e3
let lim_cm_mv = lim_cm * 1e3
let pi_cm_mv = pi_cm * 1e3
echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "sign_step_ps = $&sign_step_ps"
echo "turn_ps = $&turn_ps"
echo "repeat_ps = $&repeat_ps"
echo "settle_ps = $&settle_ps"
echo "settle_gap_ps = $&settle_gap_ps"
echo "early_gap_ps = $&early_gap_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "tx_delay_ps = $&tx_ps"
echo "line_delay_ps = $&line_ps"
echo "amp_delay_ps = $&amp_ps"
echo "ppf_delay_ps = $&ppf_ps"
echo "lim_delay_ps = $&lim_ps"
echo "pi_delay_ps = $&pi_ps"
echo "c2c_delay_ps = $&c2c_ps"
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "pin_rise_ps = $&rise_ps"
echo "amp_pp_mv = $&amp_mv"
echo "ppf_i_pp_mv = $&ppf_i_mv"
echo "ppf_q_pp_mv = $&ppf_q_mv"
echo "pin_i_pp_mv = $&pin_i_mv"
echo "pin_q_pp_mv = $&pin_q_mv"
echo "pi_out_pp_mv = $&pi_out_mv"
echo "lim_cm_mv = $&lim_cm_mv"
echo "pi_cm_mv = $&pi_cm_mv"
echo "clk_chain_mw = $&clk_mw"
echo "pi_c2c_mw = $&pi_mw"
echo "pi_load_mw = $&pi_load_mw"

* ---------------------------------------------------------------------------
* Phase table for the model
* ---------------------------------------------------------------------------
let delay_ps = table * 1e12
let step_ps = steps * 1e12
setplot new
let code = vector(64)
let delay_ps = tran1.delay_ps
let step_ps = tran1.step_ps
setscale code
set wr_singlescale
set wr_vecnames
wrdata interp_phase.txt delay_ps step_ps

* settling of every state, for choosing the state length
setplot new
let row = vector(69)
let gap_ps = tran1.gaps
let move_ps = tran1.moves
setscale row
wrdata interp_settle.txt gap_ps move_ps
.endc
.end
