* ---------------------------------------------------------------------------
* channel_loss.sp : victim S21 and delay, bare and with pads
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp

* ---------------------------------------------------------------------------
* Bare line between 50 ohm ends
* ---------------------------------------------------------------------------
Vbare    src_bare   0          dc 0 ac 1
Rs_bare  src_bare   bare_v_near  50
Rl_bare  bare_v_far 0            50
Ran_bare bare_a_near 0 50
Raf_bare bare_a_far  0 50
Rbn_bare bare_b_near 0 50
Rbf_bare bare_b_far  0 50
Xbare    bare_a_near bare_v_near bare_b_near bare_a_far bare_v_far bare_b_far 0 line8mm

* ---------------------------------------------------------------------------
* Same line with pad and ESD at every end
* ---------------------------------------------------------------------------
Vpad     src_pad    0          dc 0 ac 1
Rs_pad   src_pad    pad_v_near 50
Rl_pad   pad_v_far  0          50
Ran_pad  pad_a_near 0 50
Raf_pad  pad_a_far  0 50
Rbn_pad  pad_b_near 0 50
Rbf_pad  pad_b_far  0 50
Xpad     pad_a_near pad_v_near pad_b_near pad_a_far pad_v_far pad_b_far 0 line8mm
Xpvn     pad_v_near 0 pad_esd
Xpvf     pad_v_far  0 pad_esd
Xpan     pad_a_near 0 pad_esd
Xpaf     pad_a_far  0 pad_esd
Xpbn     pad_b_near 0 pad_esd
Xpbf     pad_b_far  0 pad_esd

.control
ac lin 300 0.1g 30g

* loss, S21 = 2 v(far) with a 1 V source
let bare_db = -db(2*v(bare_v_far))
let pad_db  = -db(2*v(pad_v_far))
meas ac bare_4 find bare_db at=4g
meas ac bare_8 find bare_db at=8g
meas ac bare_16 find bare_db at=16g
meas ac pad_4 find pad_db at=4g
meas ac pad_8 find pad_db at=8g
meas ac pad_16 find pad_db at=16g

* phase delay at 8 GHz
let bare_phase = cph(v(bare_v_far))
let pad_phase  = cph(v(pad_v_far))
meas ac bare_ph8 find bare_phase at=8g
meas ac pad_ph8 find pad_phase at=8g
let delay_8g_ps = -bare_ph8/(2*pi*8e9)*1e12
let delay_8g_pads_ps = -pad_ph8/(2*pi*8e9)*1e12

echo "loss_4g_db = $&bare_4"
echo "loss_8g_db = $&bare_8"
echo "loss_16g_db = $&bare_16"
echo "loss_4g_pads_db = $&pad_4"
echo "loss_8g_pads_db = $&pad_8"
echo "loss_16g_pads_db = $&pad_16"
echo "delay_8g_ps = $&delay_8g_ps"
echo "delay_8g_pads_ps = $&delay_8g_pads_ps"
.endc
.end
