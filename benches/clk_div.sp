* ---------------------------------------------------------------------------
* clk_div.sp : divider chain and 4 GHz order from every start state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd      0  {vdd}
Vc2c      vdd_c2c  0  {vdd}
Vdiv      vdd_div  0  {vdd}

* ---------------------------------------------------------------------------
* Interpolator output and converter
* ---------------------------------------------------------------------------
* Stand-in for clk_pi: a differential 8 GHz trapezoid of +-0.19 V at 0.6 V
* common mode with 35 ps edges, behind the interpolator's 400 ohm loads.
Vin_p     in_p  0  pwl(0 0.6  100p 0.6  117.5p 0.695  145p 0.695  180p 0.505  207.5p 0.505  242.5p 0.695) r=117.5p
Vin_n     in_n  0  pwl(0 0.6  100p 0.6  117.5p 0.505  145p 0.505  180p 0.695  207.5p 0.695  242.5p 0.505) r=117.5p
Rin_p     in_p  pi_p  {400*rscale}
Rin_n     in_n  pi_n  {400*rscale}
Cpi_p     pi_p  0  2f       ; interpolator drains
Cpi_n     pi_n  0  2f

Xc2c      pi_p pi_n  ck ckb  vdd_c2c 0  clk_c2c

* two slicer clock pins on each side, about 5 fF each
Cslck     ck    0  {10f*cscale}
Cslckb    ckb   0  {10f*cscale}

* ---------------------------------------------------------------------------
* Divider chain
* ---------------------------------------------------------------------------
Xdiv4e    ckb    ck     ck4e  ck4eb  vdd_div 0  clk_div
Xretime   ck4e   ck     ckb    ck4o  ck4ob  vdd_div 0  clk_retime
Xdiv2     ck4e   ck4eb  ck2   ck2b   vdd_div 0  clk_div
Xdiv1     ck2b   ck2    ck1   ck1b   vdd_div 0  clk_div
Xdiv05    ck1    ck1b   ck05  ck05b  vdd_div 0  clk_div

* ---------------------------------------------------------------------------
* Clock loads
* ---------------------------------------------------------------------------
* Gate fins of the real loads at about 58 aF a fin, taken from the lane clock tree.
Cl4e      ck4e     0  {0.6f*cscale}   ; two rx_des clock inverters, Xdiv2 and the retimer, 11 fins
Cl4eb     ck4eb    0  {0.5f*cscale}   ; two rx_des clock inverters and Xdiv2, 9 fins
Cl4o      ck4o     0  {0.25f*cscale}  ; two rx_des clock inverters, 4 fins
Cl4ob     ck4ob    0  {0.25f*cscale}
Cl2       ck2      0  {3.1f*cscale}   ; four rx_des second ranks and Xdiv1, 53 fins
Cl2b      ck2b     0  {3.1f*cscale}
Cl1       ck1      0  {4.0f*cscale}   ; sixteen rx_word buffers and Xdiv05, 69 fins
Cl05      ck05     0  {5.6f*cscale}   ; sixteen rx_word buffers, 96 fins

* ---------------------------------------------------------------------------
* Start state
* ---------------------------------------------------------------------------
* Each latch node has a pull-up and a pull-down held through the operating
* point and released from 20 ps. A start value of 1 pulls up, -1 pulls down
* and 0 leaves the node free, as in the lane deck.
.subckt bench_start node vdd vss start=0
Nup       node  gup  vdd  vdd  pmos_lvt l=20n nfin=2
Ndn       node  gdn  vss  vss  nmos_lvt l=20n nfin=2
Vup       gup   vss  pwl(0 {vdd*(start > 0 ? 0 : 1)}  20p {vdd*(start > 0 ? 0 : 1)}  25p {vdd})
Vdn       gdn   vss  pwl(0 {vdd*(start < 0 ? 1 : 0)}  20p {vdd*(start < 0 ? 1 : 0)}  25p 0)
.ends bench_start

.param c2c=0 d4em=0 d4es=0 rtm=0 rts=0 d2m=0 d2s=0 d1m=0 d1s=0 d05m=0 d05s=0
Xs_c2cp   xc2c.cp     vdd 0  bench_start start={c2c}
Xs_c2cn   xc2c.cn     vdd 0  bench_start start={-c2c}
Xs_d4em   xdiv4e.m    vdd 0  bench_start start={d4em}
Xs_d4es   xdiv4e.s    vdd 0  bench_start start={d4es}
Xs_rtm    xretime.m   vdd 0  bench_start start={rtm}
Xs_rts    xretime.s   vdd 0  bench_start start={rts}
Xs_d2m    xdiv2.m     vdd 0  bench_start start={d2m}
Xs_d2s    xdiv2.s     vdd 0  bench_start start={d2s}
Xs_d1m    xdiv1.m     vdd 0  bench_start start={d1m}
Xs_d1s    xdiv1.s     vdd 0  bench_start start={d1s}
Xs_d05m   xdiv05.m    vdd 0  bench_start start={d05m}
Xs_d05s   xdiv05.s    vdd 0  bench_start start={d05s}

.control
* loop state lives in the const plot, because every tran opens a new plot
setplot const
let half = 0
let tstart = 0
let todd = 0
let teven = 0
let lead = 0
let lead_min = 1
let lead_max = 0
let setup_min = 1
let clock_rise = 0
let data_edge = 0
let states = 0
let start = 0
let k = 0
let r = 0
let s = 0
let t = 0
let u = 0
let wrong = 0
let rise = 0
let level = vector(5)
let level[0] = 0
let level[1] = -1
let level[2] = 1
let level[3] = -1
let level[4] = 1
let other = vector(5)
let other[0] = 0
let other[1] = -1
let other[2] = -1
let other[3] = 1
let other[4] = 1

* ---------------------------------------------------------------------------
* Free start, delays and periods
* ---------------------------------------------------------------------------
tran 1p 4n
let const.half = 0.5*v(vdd)[0]
* Measure results carry a dot in their names, so only the echoed figures read as name = number.
meas tran m.a when v(ckb)=$&const.half rise=12
meas tran m.b when v(ck4e)=$&const.half cross=1 td=$&m.a
let div_delay_ps = (m.b - m.a)*1e12
meas tran m.e when v(ck4eb)=$&const.half cross=1 td=$&m.a
let q_qb_skew_ps = (m.b - m.e)*1e12
meas tran m.c when v(ck)=$&const.half rise=1 td=$&m.b
meas tran m.d when v(ck4o)=$&const.half cross=1 td=$&m.c
let retime_delay_ps = (m.d - m.c)*1e12

meas tran m.a when v(ck4e)=$&const.half rise=1 td=2n
meas tran m.b when v(ck4e)=$&const.half rise=7 td=2n
let div4_period_ps = (m.b - m.a)*1e12/6
meas tran m.a when v(ck4o)=$&const.half rise=1 td=2n
meas tran m.b when v(ck4o)=$&const.half rise=7 td=2n
let odd_period_ps = (m.b - m.a)*1e12/6
meas tran m.a when v(ck2)=$&const.half rise=1 td=2n
meas tran m.b when v(ck2)=$&const.half rise=4 td=2n
let div2_period_ps = (m.b - m.a)*1e12/3
meas tran m.a when v(ck1)=$&const.half rise=1 td=1.5n
meas tran m.b when v(ck1)=$&const.half rise=2 td=1.5n
let div1_period_ps = (m.b - m.a)*1e12
meas tran m.a when v(ck05)=$&const.half fall=1 td=0.5n
meas tran m.b when v(ck05)=$&const.half fall=2 td=0.5n
let div05_period_ps = (m.b - m.a)*1e12

meas tran m.i avg i(vdiv) from=2n to=4n
let power_div_uw = -m.i*v(vdd)[0]*1e6

echo "div_delay_ps = $&div_delay_ps"
echo "retime_delay_ps = $&retime_delay_ps"
echo "q_qb_skew_ps = $&q_qb_skew_ps"
echo "div4_period_ps = $&div4_period_ps"
echo "odd_period_ps = $&odd_period_ps"
echo "div2_period_ps = $&div2_period_ps"
echo "div1_period_ps = $&div1_period_ps"
echo "div05_period_ps = $&div05_period_ps"
echo "power_div_uw = $&power_div_uw"

* ---------------------------------------------------------------------------
* Order from every start state
* ---------------------------------------------------------------------------
* Three converter states times five states of the first divider, the retimer
* and the slower dividers stepping through their own five states. Every ck4o
* rise of the first three after 150 ps must have ck4e rising 62.5 ps later.
foreach side 0 -1 1
  let const.states = 0
  while const.states < 5
    let const.k = const.states
    let const.r = (k + 1) - 5*floor((k + 1)/5)
    let const.s = (k + 2) - 5*floor((k + 2)/5)
    let const.t = (k + 3) - 5*floor((k + 3)/5)
    let const.u = (k + 4) - 5*floor((k + 4)/5)
    alterparam c2c = $side
    let start = level[k]
    alterparam d4em = $&start
    let start = other[k]
    alterparam d4es = $&start
    let start = level[r]
    alterparam rtm = $&start
    let start = other[r]
    alterparam rts = $&start
    let start = level[s]
    alterparam d2m = $&start
    let start = other[s]
    alterparam d2s = $&start
    let start = level[t]
    alterparam d1m = $&start
    let start = other[t]
    alterparam d1s = $&start
    let start = level[u]
    alterparam d05m = $&start
    let start = other[u]
    alterparam d05s = $&start
    reset
    tran 1p 1.2n

    let const.rise = 1
    while const.rise <= 3
      meas tran m.o when v(ck4o)=$&const.half rise=$&const.rise td=150p
      meas tran m.n when v(ck4e)=$&const.half rise=1 td=$&m.o
      let const.lead = m.n - m.o
      if const.lead < const.lead_min
        let const.lead_min = const.lead
      end
      if const.lead > const.lead_max
        let const.lead_max = const.lead
      end
      if const.lead > 80p
        let const.wrong = const.wrong + 1
      end
      if const.lead < 45p
        let const.wrong = const.wrong + 1
      end

      * retimer setup, from this ck4e edge to the CK rise that takes it
      meas tran m.c when v(ck)=$&const.half rise=1 td=$&m.n
      let const.data_edge = m.n
      let const.clock_rise = m.c
      if const.clock_rise - const.data_edge < const.setup_min
        let const.setup_min = const.clock_rise - const.data_edge
      end
      let const.rise = const.rise + 1
    end
    setplot const
    let const.states = const.states + 1
  end
end
setplot const
let odd_lead_min_ps = lead_min*1e12
let odd_lead_max_ps = lead_max*1e12
let retime_setup_ps = setup_min*1e12
let order_wrong = wrong
echo "odd_lead_min_ps = $&odd_lead_min_ps"
echo "odd_lead_max_ps = $&odd_lead_max_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "order_wrong = $&order_wrong"
.endc
.end
