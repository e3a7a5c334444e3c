* ---------------------------------------------------------------------------
* clk_c2c.sp : converter duty cycle and delay with slicer loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd      0  {vdd}
Vdd_c2c   vdd_c2c  0  {vdd}
Vdd_slc   vdd_slc  0  {vdd}

* ---------------------------------------------------------------------------
* Interpolator output
* ---------------------------------------------------------------------------
* Stand-in for clk_pi: a differential 8 GHz trapezoid of +-0.19 V at 0.6 V
* common mode with 35 ps edges, behind the interpolator's 400 ohm loads. It
* crosses zero rising at 100 ps + k * 125 ps.
Vin_p     in_p  0  pwl(0 0.6  100p 0.6  117.5p 0.695  145p 0.695  180p 0.505  207.5p 0.505  242.5p 0.695) r=117.5p
Vin_n     in_n  0  pwl(0 0.6  100p 0.6  117.5p 0.505  145p 0.505  180p 0.695  207.5p 0.695  242.5p 0.505) r=117.5p
Rin_p     in_p  pi_p  {400*rscale}
Rin_n     in_n  pi_n  {400*rscale}
Cpi_p     pi_p  0  2f       ; interpolator drains
Cpi_n     pi_n  0  2f

Xc2c      pi_p pi_n  ck ckb  vdd_c2c 0  clk_c2c

* ---------------------------------------------------------------------------
* Slicer clock loads
* ---------------------------------------------------------------------------
Vdata_p   data_p  0  0.48
Vdata_n   data_n  0  0.46
Vthr      thr     0  0.47
Xslc_d0   data_p data_n thr thr  ck   sq0 sqb0  vdd_slc 0  rx_slicer
Xslc_e0   data_n data_p thr thr  ck   sq1 sqb1  vdd_slc 0  rx_slicer
Xslc_d1   data_p data_n thr thr  ckb  sq2 sqb2  vdd_slc 0  rx_slicer
Xslc_e1   data_n data_p thr thr  ckb  sq3 sqb3  vdd_slc 0  rx_slicer
Cdes0     sq0   0  1f
Cdes1     sq1   0  1f
Cdes2     sq2   0  1f
Cdes3     sq3   0  1f
Cdiv_ck   ck    0  3f       ; stand-in for the divider's clock input
Cdiv_ckb  ckb   0  3f

* The operating point needs a shunt on every node. 1 Gohm gave NaN at 105 C
* with rscale 0.8 (ss_lr), so it is 100 Mohm, which leaks 7 nA at most.
.option rshunt=1e8

.control
tran 0.5p 2.5n
let period = 125e-12
let vmid = v(vdd)[0] / 2
meas tran ck_rise when v(ck)=$&vmid rise=1 from=2n
meas tran ck_fall when v(ck)=$&vmid fall=1 from=$&ck_rise
meas tran ckb_fall when v(ckb)=$&vmid fall=1 from=2n
meas tran ckb_rise when v(ckb)=$&vmid rise=1 from=$&ckb_fall
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
meas tran ck_10 when v(ck)=$&v10 rise=1 from=2n
meas tran ck_90 when v(ck)=$&v90 rise=1 from=$&ck_10
meas tran i_c2c avg i(vdd_c2c) from=1.5n to=2.5n
let offset = ck_rise - 100e-12
let delay_ps = (offset - floor(offset / period) * period) * 1e12
let duty_pct = (ck_fall - ck_rise) / period * 100
let ckb_duty_pct = 100 - (ckb_rise - ckb_fall) / period * 100
let skew_ps = (ckb_fall - ck_rise) * 1e12
let rise_ps = (ck_90 - ck_10) * 1e12
let c2c_mw = -i_c2c * v(vdd)[0] * 1e3
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "ckb_duty_pct = $&ckb_duty_pct"
echo "ck_ckb_skew_ps = $&skew_ps"
echo "ck_rise_ps = $&rise_ps"
echo "c2c_mw = $&c2c_mw"
.endc
.end
