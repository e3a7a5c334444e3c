* ---------------------------------------------------------------------------
* clk_lim.sp : limiter swing and edge at the smallest input
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vdd_lim   vdd_lim   0  {vdd}
Vdd_pi    vdd_pi    0  {vdd}

* ---------------------------------------------------------------------------
* Filter output
* ---------------------------------------------------------------------------
* Stand-in for one clk_ppf output at ss: +-33 mV differential at 0.47 V
* common mode with 30 ps edges, behind 1.4 kohm a side (the filter's own
* output impedance at 8 GHz).
Vin_p     in_p  0  pwl(0 0.47  100p 0.47  115p 0.4865  147.5p 0.4865  177.5p 0.4535  210p 0.4535  240p 0.4865) r=115p
Vin_n     in_n  0  pwl(0 0.47  100p 0.47  115p 0.4535  147.5p 0.4535  177.5p 0.4865  210p 0.4865  240p 0.4535) r=115p
Rin_p     in_p  lim_inp  {1.4k*rscale}
Rin_n     in_n  lim_inn  {1.4k*rscale}

Xlim      lim_inp lim_inn  lim_p lim_n  vdd_lim 0  clk_lim

* ---------------------------------------------------------------------------
* Line and eight interpolators
* ---------------------------------------------------------------------------
Rline_p   lim_p  pin_p  {50*rscale}
Rline_n   lim_n  pin_n  {50*rscale}
Cline_p   pin_p  0  {50f*cscale}
Cline_n   pin_n  0  {50f*cscale}
Vhi_b     hi_b  0  0
Vlo_b     lo_b  0  {vdd}
Nhi_n     hi    hi_b  0    0    nmos_lvt l=20n nfin=2
Nhi_p     hi    hi_b  vdd  vdd  pmos_lvt l=20n nfin=2
Nlo_n     lo    lo_b  0    0    nmos_lvt l=20n nfin=2
Nlo_p     lo    lo_b  vdd  vdd  pmos_lvt l=20n nfin=2
* I weight 8 on every interpolator, the Q inputs held at the line's mid level
Vq        q     0  0.5
Xpi1      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o1p o1n  vdd_pi 0  clk_pi
Xpi2      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o2p o2n  vdd_pi 0  clk_pi
Xpi3      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o3p o3n  vdd_pi 0  clk_pi
Xpi4      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o4p o4n  vdd_pi 0  clk_pi
Xpi5      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o5p o5n  vdd_pi 0  clk_pi
Xpi6      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o6p o6n  vdd_pi 0  clk_pi
Xpi7      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o7p o7n  vdd_pi 0  clk_pi
Xpi8      pin_p pin_n q q  hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo  hi hi  o8p o8n  vdd_pi 0  clk_pi

* The operating point may fail without a 1 Gohm shunt on every node.
.option rshunt=1e9

.control
tran 1p 2n
let period = 125e-12
let din = v(lim_inp) - v(lim_inn)
let d1 = v(xlim.o1p) - v(xlim.o1n)
let d2 = v(xlim.o2p) - v(xlim.o2n)
let d3 = v(xlim.o3p) - v(xlim.o3n)
let dpin = v(pin_p) - v(pin_n)
meas tran in_pp pp din from=1.5n to=2n
meas tran s1_pp pp d1 from=1.5n to=2n
meas tran s2_pp pp d2 from=1.5n to=2n
meas tran s3_pp pp d3 from=1.5n to=2n
meas tran pin_pp pp dpin from=1.5n to=2n
meas tran pin_hi max dpin from=1.5n to=2n
meas tran pin_lo min dpin from=1.5n to=2n
meas tran pin_cm avg v(pin_p) from=1.5n to=2n
let v10 = pin_lo + 0.1 * (pin_hi - pin_lo)
let v90 = pin_lo + 0.9 * (pin_hi - pin_lo)
meas tran t10 when dpin=$&v10 rise=1 from=1.5n
meas tran t90 when dpin=$&v90 rise=1 from=$&t10
meas tran tpin when dpin=0 rise=1 from=1.5n
meas tran i_lim avg i(vdd_lim) from=1.5n to=2n
let offset = tpin - 100e-12
let delay_ps = (offset - floor(offset / period) * period) * 1e12
let in_mv = in_pp * 1e3
let s1_mv = s1_pp * 1e3
let s2_mv = s2_pp * 1e3
let s3_mv = s3_pp * 1e3
let pin_mv = pin_pp * 1e3
let pin_cm_mv = pin_cm * 1e3
let rise_ps = (t90 - t10) * 1e12
let lim_mw = -i_lim * v(vdd)[0] * 1e3
echo "in_pp_mv = $&in_mv"
echo "stage1_pp_mv = $&s1_mv"
echo "stage2_pp_mv = $&s2_mv"
echo "stage3_pp_mv = $&s3_mv"
echo "pin_pp_mv = $&pin_mv"
echo "pin_cm_mv = $&pin_cm_mv"
echo "pin_rise_ps = $&rise_ps"
echo "delay_ps = $&delay_ps"
echo "lim_mw = $&lim_mw"
.endc
.end
