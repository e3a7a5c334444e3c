* ---------------------------------------------------------------------------
* interp.sp : 64-code phase table on the lane's clock path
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
* shared with the lane deck. The clock line's neighbours are held low, so the
* table holds no crosstalk.
Vfc       fc_src  0  pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vca       ca_src  0  0
Vcb       cb_src  0  0

* ---------------------------------------------------------------------------
* Slicer and divider loads, as in the lane
* ---------------------------------------------------------------------------
* The slicers' inputs are held 20 mV apart, so every slicer decides at each
* of its edges.
Vdata_p   data_p  0  0.48
Vdata_n   data_n  0  0.46
Vthr      thr     0  0.47
Xslc_d0   data_p data_n  thr thr  ck   sd0 sd0b  vslc 0  rx_slicer
Xslc_e0   data_n data_p  thr thr  ck   se0 se0b  vslc 0  rx_slicer
Xslc_d1   data_p data_n  thr thr  ckb  sd1 sd1b  vslc 0  rx_slicer
Xslc_e1   data_n data_p  thr thr  ckb  se1 se1b  vslc 0  rx_slicer
Xdiv4e    ckb   ck     ck4e  ck4eb  vdes 0  clk_div
Xretime   ck4e  ck     ckb   ck4o   ck4ob  vdes 0  clk_retime
Xdiv2     ck4e  ck4eb  ck2   ck2b   vdes 0  clk_div

* rx_des clock pins, a gate each
Cck4e     ck4e   0  0.6f
Cck4eb    ck4eb  0  0.6f
Cck4o     ck4o   0  0.6f
Cck4ob    ck4ob  0  0.6f
Cck2      ck2    0  0.6f
Cck2b     ck2b   0  0.6f

* ---------------------------------------------------------------------------
* Code writes
* ---------------------------------------------------------------------------
* The interpolator climbs from code 0 through all 64 codes and wraps to 0,
* one register write a period as the logic writes them. A corner code (16,
* 32, 48, 0) takes two writes, the thermometer line and then the sign of the
* phase that has just lost its last unit. Write w lands 115 ps ahead of the
* edge it moves, and each code moves that edge one code (125/64 ps) later.
* Every 17th write is a sign write and moves no code.
*
* The first write waits 2 ns for the clock converter's AC-coupled bias, which
* settles from the operating point with a time constant near 0.3 ns at tt and
* more slowly at ss.
.param first  = 2002p             ; edge of code 0 before any write
.func  written(w) {first - 115p + w * 125p + (w - floor(w / 17)) * 1.953125p}

* Each write is a 20 ps ramp from the time given, written as a smooth
* function of time instead of a PWL source. ngspice cuts its step tenfold
* after every source corner. The corners are rounded over about 0.4 ps.
.func soft(x)      {max(x, 0) + 0.02 * ln(1 + exp(-50 * abs(x)))}
.func ramp(x)      {soft(x + 0.5) - soft(x - 0.5)}
.func rise(w)      {ramp((time - written(w) - 10p) / 20p)}

* The registers invert, so these sources are the complements of the lines.
Bt0       t0_b    0  V = {vdd} * (1 - rise(1) + rise(33) - rise(35) + rise(67))
Bt1       t1_b    0  V = {vdd} * (1 - rise(2) + rise(32) - rise(36) + rise(66))
Bt2       t2_b    0  V = {vdd} * (1 - rise(3) + rise(31) - rise(37) + rise(65))
Bt3       t3_b    0  V = {vdd} * (1 - rise(4) + rise(30) - rise(38) + rise(64))
Bt4       t4_b    0  V = {vdd} * (1 - rise(5) + rise(29) - rise(39) + rise(63))
Bt5       t5_b    0  V = {vdd} * (1 - rise(6) + rise(28) - rise(40) + rise(62))
Bt6       t6_b    0  V = {vdd} * (1 - rise(7) + rise(27) - rise(41) + rise(61))
Bt7       t7_b    0  V = {vdd} * (1 - rise(8) + rise(26) - rise(42) + rise(60))
Bt8       t8_b    0  V = {vdd} * (1 - rise(9) + rise(25) - rise(43) + rise(59))
Bt9       t9_b    0  V = {vdd} * (1 - rise(10) + rise(24) - rise(44) + rise(58))
Bt10      t10_b   0  V = {vdd} * (1 - rise(11) + rise(23) - rise(45) + rise(57))
Bt11      t11_b   0  V = {vdd} * (1 - rise(12) + rise(22) - rise(46) + rise(56))
Bt12      t12_b   0  V = {vdd} * (1 - rise(13) + rise(21) - rise(47) + rise(55))
Bt13      t13_b   0  V = {vdd} * (1 - rise(14) + rise(20) - rise(48) + rise(54))
Bt14      t14_b   0  V = {vdd} * (1 - rise(15) + rise(19) - rise(49) + rise(53))
Bt15      t15_b   0  V = {vdd} * (1 - rise(16) + rise(18) - rise(50) + rise(52))
Bsi       si_b    0  V = {vdd} * (rise(17) - rise(51))
Bsq       sq_b    0  V = {vdd} * (rise(34) - rise(68))

* the first measured edge, read back in the control section
Vfirst    first_ref  0  {first}

.tran 2p {first + 8700p}

* The operating point fails at ss without a shunt on every node, and the
* lane decks use 1e8. KLU finds the operating point in a quarter of the time
* that the default solver takes.
.option rshunt=1e8
.option klu

.control
run
let first = v(first_ref)[0]

* ---------------------------------------------------------------------------
* Edge of every state
* ---------------------------------------------------------------------------
* State s follows write s (state 0 is code 0 before any write). Its edge is
* the first CK rise after the interpolator output's first rising zero
* crossing that comes 40 ps or more after the write. The search is tied to
* the interpolator output because the converter's delay spans 22 to 75 ps
* over the corners.
let period = 125e-12
let lsb = period / 64
let origin = 100e-12
let vmid = v(vdd)[0] / 2
let dpi = v(pi_p) - v(pi_n)
let phase = vector(69)
let lead = vector(69)
let missing = 0
let s = 0
while s < 69
  let written = first - 115e-12 + s * period + (s - floor(s / 17)) * lsb
  let from = written + 40e-12
  let tpi = -1
  let tck = -1
  meas tran tpi when dpi=0 rise=1 from=$&from
  if tpi > 0
    meas tran tck when v(ck)=$&vmid rise=1 from=$&tpi
  end
  if tpi < 0
    let missing = missing + 1
  end
  if tck < 0
    let missing = missing + 1
  end
  if tck - tpi > period
    let missing = missing + 1
  end
  let lead[s] = tpi - written
  let offset = tck - origin
  let phase[s] = offset - floor(offset / period) * period
  let s = s + 1
end

* The even divider must have crossed mid-rail three times before the first
* state, so that no state is read while it still rests there.
let idle = 0
let opens = first - 75e-12
let tdiv = -1
meas tran tdiv when v(ck4e)=$&vmid cross=3
if tdiv < 0
  let idle = 1
end
if tdiv > opens
  let idle = 1
end
if idle > 0
  echo "error: the even divider is not running before the first state"
end

* ---------------------------------------------------------------------------
* Code steps
* ---------------------------------------------------------------------------
* Code c is read after its last write, in state c + floor(c / 16), and the
* wrap from 63 to 0 ends in state 68.
let steps = vector(64)
let rising = 0
let falling = 0
let max_step = 0
let min_step = 1
let c = 0
while c < 64
  let move = phase[c + 1 + floor((c + 1) / 16)] - phase[c + floor(c / 16)]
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

* A failed search keeps the old value, so a missing edge fails the table.
if missing > 0
  echo "error: $&missing slicer clock edges not found"
  let monotonic = 0
  let max_step = 1
end

* Code 0 is read at the start and again after the wrap. The difference holds
* the drift of the clock converters over the run.
let move = phase[68] - phase[0]
let handover = abs(move - floor(move / period + 0.5) * period)

* A sign write comes where its phase carries no current, so it should not
* move the edge.
let sign_move = 0
foreach w 17 34 51 68
  let move = phase[$w] - phase[$w - 1]
  let move = abs(move - floor(move / period + 0.5) * period)
  if move > sign_move
    let sign_move = move
  end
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
let start = origin + floor((first - origin) / period - 1) * period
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
meas tran tout when dpi=0 rise=1 from=$&from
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

* ---------------------------------------------------------------------------
* Phase table
* ---------------------------------------------------------------------------
* Every code's delay is read from its own edge, and the turn is chosen
* nearest to the sum of the steps below it.
let turns = floor((path_delay - phase[0]) / period + 0.5)
let table = vector(64)
let table[0] = phase[0] + turns * period
let sum = table[0]
let c = 1
while c < 64
  let sum = sum + steps[c - 1]
  let own = phase[c + floor(c / 16)]
  let table[c] = own + floor((sum - own) / period + 0.5) * period
  let c = c + 1
end
let turn = sum + steps[63] - table[0]

* ---------------------------------------------------------------------------
* Levels, edges and duty cycle
* ---------------------------------------------------------------------------
let window = start - 2 * period
let dqpin = v(qp) - v(qn)
let dpq = v(ppf_qp) - v(ppf_qn)
meas tran amp_pp pp damp from=$&window to=$&start
meas tran ppf_i_pp pp dppf from=$&window to=$&start
meas tran ppf_q_pp pp dpq from=$&window to=$&start
meas tran pin_i_pp pp dpin from=$&window to=$&start
meas tran pin_q_pp pp dqpin from=$&window to=$&start
meas tran pin_i_hi max dpin from=$&window to=$&start
meas tran pin_i_lo min dpin from=$&window to=$&start
meas tran pi_out_pp pp dpi from=$&window to=$&start
meas tran lim_cm avg v(lim_ip) from=$&window to=$&start
meas tran pi_cm avg v(pi_p) from=$&window to=$&start
let v10 = pin_i_lo + 0.1 * (pin_i_hi - pin_i_lo)
let v90 = pin_i_lo + 0.9 * (pin_i_hi - pin_i_lo)
meas tran t10 when dpin=$&v10 rise=1 from=$&window
meas tran t90 when dpin=$&v90 rise=1 from=$&t10
let rise_ps = (t90 - t10) * 1e12

* duty cycle at codes 0, 8 .. 56, from 60 ps after the code's last write
let duty_low = 100
let duty_high = 0
foreach c 0 8 16 24 32 40 48 56
  let s = $c + floor($c / 16)
  let from = first - 55e-12 + s * period + (s - floor(s / 17)) * lsb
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
end

* lowest drain of the first and last current unit at codes 4, 12 .. 60,
* read between two writes
let unit_drain = 1
foreach c 4 12 20 28 36 44 52 60
  let s = $c + floor($c / 16)
  let from = first + 35e-12 - 115e-12 + s * period + (s - floor(s / 17)) * lsb
  let to = from + 90e-12
  meas tran drain min v(xpi.u0) from=$&from to=$&to
  if drain < unit_drain
    let unit_drain = drain
  end
  meas tran drain min v(xpi.u15) from=$&from to=$&to
  if drain < unit_drain
    let unit_drain = drain
  end
end

* ---------------------------------------------------------------------------
* Supply power
* ---------------------------------------------------------------------------
* vclk feeds the driver, termination, amplifier copy and both limiters, and
* vpi the bit's interpolator with its converter.
let stop = first + 8625e-12
meas tran i_clk avg i(vclk) from=$&first to=$&stop
meas tran i_pi avg i(vpi) from=$&first to=$&stop
let clk_mw = -i_clk * v(vdd)[0] * 1e3
let pi_mw = -i_pi * v(vdd)[0] * 1e3

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let max_step_ps = max_step * 1e12
let min_step_ps = min_step * 1e12
let turn_ps = turn * 1e12
let handover_ps = handover * 1e12
let sign_move_ps = sign_move * 1e12
let path_delay_ps = path_delay * 1e12
let amp_mv = amp_pp * 1e3
let ppf_i_mv = ppf_i_pp * 1e3
let ppf_q_mv = ppf_q_pp * 1e3
let pin_i_mv = pin_i_pp * 1e3
let pin_q_mv = pin_q_pp * 1e3
let pi_out_mv = pi_out_pp * 1e3
let lim_cm_mv = lim_cm * 1e3
let pi_cm_mv = pi_cm * 1e3
let unit_drain_mv = unit_drain * 1e3
let lead_min_ps = vecmin(lead) * 1e12
let lead_max_ps = vecmax(lead) * 1e12
let time_points = length(time)
echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "turn_ps = $&turn_ps"
echo "handover_ps = $&handover_ps"
echo "sign_move_ps = $&sign_move_ps"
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
echo "unit_drain_mv = $&unit_drain_mv"
echo "write_lead_min_ps = $&lead_min_ps"
echo "write_lead_max_ps = $&lead_max_ps"
echo "clk_chain_mw = $&clk_mw"
echo "pi_c2c_mw = $&pi_mw"
echo "time_points = $&time_points"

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
.endc
.end
