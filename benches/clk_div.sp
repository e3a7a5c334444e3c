* ---------------------------------------------------------------------------
* clk_div.sp : divider chain from 8 GHz, delays and start
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and 8 GHz clock
* ---------------------------------------------------------------------------
Vdd       vdd      vss  {vdd}
Vdiv      vdd_div  vss  {vdd}
Vss       vss      0    0

Vckp      src_ck   vss  pulse(0 {vdd} 40p 18p 18p 44.5p 125p)
Vckn      src_ckb  vss  pulse({vdd} 0 40p 18p 18p 44.5p 125p)
Nck1n     ck_i     src_ck   vss  vss  nmos_lvt l=20n nfin=4
Nck1p     ck_i     src_ck   vdd  vdd  pmos_lvt l=20n nfin=4
Nck2n     ck       ck_i     vss  vss  nmos_lvt l=20n nfin=12
Nck2p     ck       ck_i     vdd  vdd  pmos_lvt l=20n nfin=12
Nckb1n    ckb_i    src_ckb  vss  vss  nmos_lvt l=20n nfin=4
Nckb1p    ckb_i    src_ckb  vdd  vdd  pmos_lvt l=20n nfin=4
Nckb2n    ckb      ckb_i    vss  vss  nmos_lvt l=20n nfin=12
Nckb2p    ckb      ckb_i    vdd  vdd  pmos_lvt l=20n nfin=12
Cck       ck       vss  {0.15f*wscale}
Cckb      ckb      vss  {0.15f*wscale}
Ccki      ck_i     vss  {0.15f*wscale}
Cckbi     ckb_i    vss  {0.15f*wscale}

* slicer clock pins, four StrongARM tails at about 1 fF each
Cslck     ck       vss  {2f*cscale}
Cslckb    ckb      vss  {2f*cscale}

* ---------------------------------------------------------------------------
* Divider chain
* ---------------------------------------------------------------------------
Xdiv4e    ckb   ck     ck4e  ck4eb  vdd_div vss clk_div
Xdiv4o    ck    ckb    ck4o  ck4ob  vdd_div vss clk_div
Xdiv2     ck4e  ck4eb  ck2   ck2b   vdd_div vss clk_div
Xdiv1     ck2b  ck2    ck1   ck1b   vdd_div vss clk_div
Xdiv05    ck1   ck1b   ck05  ck05b  vdd_div vss clk_div

.ic v(xdiv4e.s)=0 v(xdiv4e.m)={vdd}
.ic v(xdiv4o.s)=0 v(xdiv4o.m)=0
.ic v(xdiv2.s)=0  v(xdiv2.m)=0
.ic v(xdiv1.s)=0  v(xdiv1.m)={vdd}
.ic v(xdiv05.s)=0 v(xdiv05.m)=0

* ---------------------------------------------------------------------------
* Clock loads
* ---------------------------------------------------------------------------
* Gate fins of the real loads at about 58 aF a fin, taken from the lane clock tree.
Cl4e      ck4e     vss  {0.5f*cscale}   ; two rx_des clock inverters and Xdiv2, 9 fins
Cl4eb     ck4eb    vss  {0.5f*cscale}
Cl4o      ck4o     vss  {0.25f*cscale}  ; two rx_des clock inverters, 4 fins
Cl4ob     ck4ob    vss  {0.25f*cscale}
Cl2       ck2      vss  {3.1f*cscale}   ; four rx_des second ranks and Xdiv1, 53 fins
Cl2b      ck2b     vss  {3.1f*cscale}
Cl1       ck1      vss  {4.0f*cscale}   ; sixteen rx_word buffers and Xdiv05, 69 fins
Cl05      ck05     vss  {5.6f*cscale}   ; sixteen rx_word buffers, 96 fins

.tran 1p 10n

.control
run
* Measure results carry a dot in their names, so only the echoed figures read as name = number.
let m.half = 0.5*mean(v(vdd))

* first stage delay and the phase of the two 4 GHz dividers
meas tran m.a when v(ckb)=$&m.half rise=20
meas tran m.b when v(ck4e)=$&m.half cross=1 td=$&m.a
let div_delay_ps = (m.b - m.a)*1e12
meas tran m.c when v(ck4o)=$&m.half rise=1 td=$&m.a
meas tran m.d when v(ck4e)=$&m.half rise=1 td=$&m.c
let odd_lead_ps = (m.d - m.c)*1e12
meas tran m.e when v(ck4eb)=$&m.half cross=1 td=$&m.a
let q_qb_skew_ps = (m.b - m.e)*1e12

* periods over the last 8 ns
meas tran m.a when v(ck4e)=$&m.half rise=1 td=2n
meas tran m.b when v(ck4e)=$&m.half rise=31 td=2n
let div4_period_ps = (m.b - m.a)*1e12/30
meas tran m.a when v(ck2)=$&m.half rise=1 td=2n
meas tran m.b when v(ck2)=$&m.half rise=15 td=2n
let div2_period_ps = (m.b - m.a)*1e12/14
meas tran m.a when v(ck1)=$&m.half rise=1 td=2n
meas tran m.b when v(ck1)=$&m.half rise=7 td=2n
let div1_period_ps = (m.b - m.a)*1e12/6
meas tran m.a when v(ck05)=$&m.half rise=1 td=2n
meas tran m.b when v(ck05)=$&m.half rise=4 td=2n
let div05_period_ps = (m.b - m.a)*1e12/3

* word clock rises from 2 ns on, four when every stage has started
let up = (v(ck05) gt m.half)*(time gt 2n)
let last = length(up) - 1
let steps = up[1,last] - up[0,last-1]
let word_clock_edges = floor(mean(steps gt 0.5)*length(steps) + 0.5)

meas tran m.i avg i(vdiv) from=2n to=10n
let power_div_uw = -m.i*mean(v(vdd))*1e6

echo "div_delay_ps = $&div_delay_ps"
echo "odd_lead_ps = $&odd_lead_ps"
echo "q_qb_skew_ps = $&q_qb_skew_ps"
echo "div4_period_ps = $&div4_period_ps"
echo "div2_period_ps = $&div2_period_ps"
echo "div1_period_ps = $&div1_period_ps"
echo "div05_period_ps = $&div05_period_ps"
echo "word_clock_edges = $&word_clock_edges"
echo "power_div_uw = $&power_div_uw"
.endc
.end
