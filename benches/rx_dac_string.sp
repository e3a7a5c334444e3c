* ---------------------------------------------------------------------------
* rx_dac_string.sp : DAC output at every code, as in the lane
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
Xamp    tap ref dp dn vdd 0 rx_amp

* ---------------------------------------------------------------------------
* Code lines and DAC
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

* the data slicers' DAC shares ref, as in the lane
Xdac_d  zero zero zero zero zero zero  ref thdp thdn  vdd 0 rx_dac
Xdac_e  dac0 dac1 dac2 dac3 dac4 dac5  ref thep then  vdd 0 rx_dac

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
* One operating point a code. A transient count needs several ns a code,
* because the switches' gate edges kick the string nodes, and the slicers
* stay out of this deck because each of their operating points costs about
* 1 CPU s. The default reltol left one code at ff 0.65 mV off, so every
* point is solved to 1e-6.
option reltol=1e-6
setplot const
let supply = 0
let code = 0
let bit = 0
let value = 0
let offset = 0
let outp = 0
let levels = vector(6)
let string = vector(64)

op
let const.supply = v(vdd)
let const.offset = (v(thep) - v(dp))*1e3
let const.outp = v(dp)*1e3

while code < 64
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
  op
  let const.string[const.code] = v(then) - v(thep)
  let const.code = code + 1
end
setplot const

* Figures are printed after the last analysis, because ngspice's notes on
* standard error can land inside a line printed between analyses.
let code = 0
while code < 64
  let value = string[code]*1e3
  echo "string_mv_code$&code = $&value"
  let code = code + 1
end

let steps = string[1,63] - string[0,62]
let string_monotonic = 1
if vecmin(steps) <= 0
  let string_monotonic = 0
end
let dac_zero_uv = string[0]*1e6
let string_full_scale_mv = (string[63] - string[0])*1e3
let string_max_step_mv = vecmax(steps)*1e3
let string_min_step_mv = vecmin(steps)*1e3
echo "dac_l_offset_mv = $&offset"
echo "amp_outp_mv = $&outp"
echo "dac_zero_uv = $&dac_zero_uv"
echo "string_monotonic = $&string_monotonic"
echo "string_full_scale_mv = $&string_full_scale_mv"
echo "string_max_step_mv = $&string_max_step_mv"
echo "string_min_step_mv = $&string_min_step_mv"
.endc
