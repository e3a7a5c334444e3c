* ---------------------------------------------------------------------------
* clk_ppf.sp : polyphase filter quadrature and amplitude at 8 GHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source and load
* ---------------------------------------------------------------------------
* The amplifier copy is modelled by its 400 ohm output resistance a side at
* 0.47 V common mode. Both limiters are the real load.
Vdd       vdd    0  {vdd}
Vsrc_p    src_p  0  dc 0.47 ac  0.5
Vsrc_n    src_n  0  dc 0.47 ac -0.5
Rsrc_p    src_p  amp_p  {400*rscale}
Rsrc_n    src_n  amp_n  {400*rscale}
Camp_p    amp_p  0  4f
Camp_n    amp_n  0  4f

Xppf      amp_p amp_n  ip in qp qn  clk_ppf
Xlim_i    ip in  lim_ip lim_in  vdd 0  clk_lim
Xlim_q    qp qn  lim_qp lim_qn  vdd 0  clk_lim

.control
op
let cm_mv = (v(ip) + v(in)) / 2 * 1e3
let q_cm_mv = (v(qp) + v(qn)) / 2 * 1e3
echo "i_cm_mv = $&cm_mv"
echo "q_cm_mv = $&q_cm_mv"
ac lin 1 8e9 8e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let va = v(amp_p) - v(amp_n)
let lag_deg = (ph(vi) - ph(vq)) * 180 / pi
let ratio_db = db(vq) - db(vi)
let i_db = db(vi)
let q_db = db(vq)
let loss_db = -db(va)
echo "q_lag_deg = $&lag_deg"
echo "ratio_db = $&ratio_db"
echo "i_gain_db = $&i_db"
echo "q_gain_db = $&q_db"
echo "amp_loss_db = $&loss_db"
.endc
.end
