* ---------------------------------------------------------------------------
* tx_drv.sp : driver impedance, match and pad edge
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vsup      vdd      0     {vdd}
Vbench    vbench   0     {vdd}

* ---------------------------------------------------------------------------
* Input drive
* ---------------------------------------------------------------------------
Vdata     data     0     pulse(0 {vdd} 100p 20p 20p 480p 1000p)
Nsrc1_n   datab    data  0       0       nmos_lvt l=20n nfin=2
Nsrc1_p   datab    data  vbench  vbench  pmos_lvt l=20n nfin=3
Nsrc2_n   in       datab 0       0       nmos_lvt l=20n nfin=4
Nsrc2_p   in       datab vbench  vbench  pmos_lvt l=20n nfin=6
Cdatab    datab    0     0.15f
Cin       in       0     0.15f

Vlevel    level    0     0
Nlev1_n   levelb   level   0       0       nmos_lvt l=20n nfin=2
Nlev1_p   levelb   level   vbench  vbench  pmos_lvt l=20n nfin=3
Nlev2_n   in_dc    levelb  0       0       nmos_lvt l=20n nfin=4
Nlev2_p   in_dc    levelb  vbench  vbench  pmos_lvt l=20n nfin=6

* ---------------------------------------------------------------------------
* Driver on the line
* ---------------------------------------------------------------------------
Xdrv      in vbench vbench vbench vbench vbench vbench vbench vbench pad vdd 0 tx_drv
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
Xline     quiet_a pad quiet_b quiet_c far quiet_d 0  line8mm
Xpad_near pad     0  pad_esd
Xpad_far  far     0  pad_esd
Xpad_a    quiet_a 0  pad_esd
Xpad_b    quiet_b 0  pad_esd
Xpad_c    quiet_c 0  pad_esd
Xpad_d    quiet_d 0  pad_esd
Xterm     far tap ref vbench 0  rx_term

* quiet neighbours, 50 ohm to VDD/2 at both ends
Rquiet_a1 quiet_a vbench 100
Rquiet_a2 quiet_a 0      100
Rquiet_b1 quiet_b vbench 100
Rquiet_b2 quiet_b 0      100
Rquiet_c1 quiet_c vbench 100
Rquiet_c2 quiet_c 0      100
Rquiet_d1 quiet_d vbench 100
Rquiet_d2 quiet_d 0      100

* ---------------------------------------------------------------------------
* Driver with its pad forced
* ---------------------------------------------------------------------------
Xdc       in_dc vbench vbench vbench vbench vbench vbench vbench vbench pad_dc vdd 0 tx_drv
Vpad      pad_dc   0     0.35

.tran 0.25p 1200p

.control
op
let supply = v(vdd)
let pad_lo = supply/2 - 0.01
let pad_hi = supply/2 + 0.01
set supply = "$&supply"
set pad_lo = "$&pad_lo"
set pad_hi = "$&pad_hi"

* pull-up, input high
alter vlevel dc = $supply
alter vpad dc = $pad_lo
op
let current = i(vpad)
set i_up_lo = "$&current"
alter vpad dc = $pad_hi
op
let current = i(vpad)
set i_up_hi = "$&current"

* pull-down, input low
alter vlevel dc = 0
alter vpad dc = $pad_lo
op
let current = -i(vpad)
set i_dn_lo = "$&current"
alter vpad dc = $pad_hi
op
let current = -i(vpad)
set i_dn_hi = "$&current"

let r_up_ohm     = 0.02/($i_up_lo - $i_up_hi)
let r_dn_ohm     = 0.02/($i_dn_hi - $i_dn_lo)
let mismatch_pct = 200*(r_up_ohm - r_dn_ohm)/(r_up_ohm + r_dn_ohm)
echo "r_up_ohm = $&r_up_ohm"
echo "r_dn_ohm = $&r_dn_ohm"
echo "mismatch_pct = $&mismatch_pct"

run
write drv.raw v(pad) v(far) v(in) v(xdrv.pgate) v(xdrv.ngate)
let mid = $supply/2
meas tran v_start avg v(pad) from=20p to=90p
meas tran v_top   avg v(pad) from=480p to=590p
meas tran t_rmid when v(pad)=$&mid rise=1 td=100p
meas tran t_fmid when v(pad)=$&mid fall=1 td=600p

* The far end reflects back 106 ps after the edge, so the edge is measured on the incident step
let from_r = t_rmid + 40p
let to_r   = t_rmid + 75p
let from_f = t_fmid + 40p
let to_f   = t_fmid + 75p
meas tran v_rstep avg v(pad) from=$&from_r to=$&to_r
meas tran v_fstep avg v(pad) from=$&from_f to=$&to_f
let r10 = v_start + 0.1*(v_rstep - v_start)
let r90 = v_start + 0.9*(v_rstep - v_start)
let f90 = v_top - 0.1*(v_top - v_fstep)
let f10 = v_top - 0.9*(v_top - v_fstep)
meas tran t_r10 when v(pad)=$&r10 rise=1 td=100p
meas tran t_r90 when v(pad)=$&r90 rise=1 td=100p
meas tran t_f90 when v(pad)=$&f90 fall=1 td=600p
meas tran t_f10 when v(pad)=$&f10 fall=1 td=600p
let rise_ps  = (t_r90 - t_r10)*1e12
let fall_ps  = (t_f10 - t_f90)*1e12
let swing_mv = (v_top - v_start)*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "swing_mv = $&swing_mv"
.endc
.end
