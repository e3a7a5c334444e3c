* ---------------------------------------------------------------------------
* tx.sp : PRBS7 from serialiser inputs to the pad
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vbench    vbench   0  {vdd}
Vserck    vserck   0  {vdd}
Vmux2_0   vmux2_0  0  {vdd}
Vmux2_1   vmux2_1  0  {vdd}
Vmux2_2   vmux2_2  0  {vdd}
Vmux2_3   vmux2_3  0  {vdd}
Vmux4     vmux4    0  {vdd}
Vdrv      vdrv     0  {vdd}
Vterm     vterm    0  {vdd}

* ---------------------------------------------------------------------------
* Bench buffers
* ---------------------------------------------------------------------------
.subckt bench_buf a z vdd vss nout=2 pout=3
N1n  mid  a    vss  vss  nmos_lvt l=20n nfin=2
N1p  mid  a    vdd  vdd  pmos_lvt l=20n nfin=3
N2n  z    mid  vss  vss  nmos_lvt l=20n nfin={nout}
N2p  z    mid  vdd  vdd  pmos_lvt l=20n nfin={pout}
Cmid mid  vss  0.15f
Cz   z    vss  0.15f
.ends bench_buf

.subckt bench_inv a z vdd vss
Nn   z    a    vss  vss  nmos_lvt l=20n nfin=2
Np   z    a    vdd  vdd  pmos_lvt l=20n nfin=3
Cz   z    vss  0.15f
.ends bench_inv

* sources written by tercel.txbench

* quarter-rate phases
Vp0        p0_src   0  pulse(0 {vdd} 90.00p 20.00p 20.00p 105.00p 250.00p)
Vp1        p1_src   0  pulse({vdd} 0 27.50p 20.00p 20.00p 105.00p 250.00p)
Vp2        p2_src   0  pulse({vdd} 0 90.00p 20.00p 20.00p 105.00p 250.00p)
Vp3        p3_src   0  pulse(0 {vdd} 27.50p 20.00p 20.00p 105.00p 250.00p)

* 2 GHz clock pairs
Vck0       ck0_src  0  pulse({vdd} 0 215.00p 20.00p 20.00p 230.00p 500.00p)
Vckb0      ckb0_src 0  pulse(0 {vdd} 215.00p 20.00p 20.00p 230.00p 500.00p)
Vck1       ck1_src  0  pulse(0 {vdd} 27.50p 20.00p 20.00p 230.00p 500.00p)
Vckb1      ckb1_src 0  pulse({vdd} 0 27.50p 20.00p 20.00p 230.00p 500.00p)
Vck2       ck2_src  0  pulse(0 {vdd} 90.00p 20.00p 20.00p 230.00p 500.00p)
Vckb2      ckb2_src 0  pulse({vdd} 0 90.00p 20.00p 20.00p 230.00p 500.00p)
Vck3       ck3_src  0  pulse(0 {vdd} 152.50p 20.00p 20.00p 230.00p 500.00p)
Vckb3      ckb3_src 0  pulse({vdd} 0 152.50p 20.00p 20.00p 230.00p 500.00p)

* data words
Vd00       d00_src  0  pwl(0.00p {vdd} 340.00p {vdd} 360.00p 0 1840.00p 0 1860.00p {vdd} 2340.00p {vdd} 2360.00p 0 2840.00p 0 2860.00p {vdd} 3840.00p {vdd} 3860.00p 0)
Vd01       d01_src  0  pwl(0.00p {vdd} 340.00p {vdd} 360.00p 0 840.00p 0 860.00p {vdd} 1340.00p {vdd} 1360.00p 0 2340.00p 0 2360.00p {vdd} 2840.00p {vdd} 2860.00p 0 3340.00p 0 3360.00p {vdd})
Vd10       d10_src  0  pwl(0.00p {vdd} 402.50p {vdd} 422.50p 0 1402.50p 0 1422.50p {vdd} 3902.50p {vdd} 3922.50p 0 4402.50p 0 4422.50p {vdd})
Vd11       d11_src  0  pwl(0.00p {vdd} 902.50p {vdd} 922.50p 0 1902.50p 0 1922.50p {vdd} 2402.50p {vdd} 2422.50p 0 2902.50p 0 2922.50p {vdd} 3402.50p {vdd} 3422.50p 0 3902.50p 0 3922.50p {vdd} 4402.50p {vdd} 4422.50p 0)
Vd20       d20_src  0  pwl(0.00p {vdd} 465.00p {vdd} 485.00p 0 1965.00p 0 1985.00p {vdd} 2465.00p {vdd} 2485.00p 0 3465.00p 0 3485.00p {vdd} 3965.00p {vdd} 3985.00p 0)
Vd21       d21_src  0  pwl(0.00p {vdd} 465.00p {vdd} 485.00p 0 3465.00p 0 3485.00p {vdd} 3965.00p {vdd} 3985.00p 0)
Vd30       d30_src  0  pwl(0.00p {vdd} 527.50p {vdd} 547.50p 0 1027.50p 0 1047.50p {vdd} 2027.50p {vdd} 2047.50p 0 2527.50p 0 2547.50p {vdd} 4527.50p {vdd} 4547.50p 0)
Vd31       d31_src  0  pwl(0.00p 0 1527.50p 0 1547.50p {vdd} 2027.50p {vdd} 2047.50p 0 2527.50p 0 2547.50p {vdd} 3027.50p {vdd} 3047.50p 0 4527.50p 0 4547.50p {vdd})

* end of written sources

* ---------------------------------------------------------------------------
* Source buffers
* ---------------------------------------------------------------------------
Xbp0      p0_src   p0_in    vbench 0  bench_inv
Xbp1      p1_src   p1_in    vbench 0  bench_inv
Xbp2      p2_src   p2_in    vbench 0  bench_inv
Xbp3      p3_src   p3_in    vbench 0  bench_inv
Xbck0     ck0_src  ck0_in   vbench 0  bench_inv
Xbckb0    ckb0_src ckb0_in  vbench 0  bench_inv
Xbck1     ck1_src  ck1_in   vbench 0  bench_inv
Xbckb1    ckb1_src ckb1_in  vbench 0  bench_inv
Xbck2     ck2_src  ck2_in   vbench 0  bench_inv
Xbckb2    ckb2_src ckb2_in  vbench 0  bench_inv
Xbck3     ck3_src  ck3_in   vbench 0  bench_inv
Xbckb3    ckb3_src ckb3_in  vbench 0  bench_inv
Xbd00     d00_src  d00   vbench 0  bench_buf
Xbd01     d01_src  d01   vbench 0  bench_buf
Xbd10     d10_src  d10   vbench 0  bench_buf
Xbd11     d11_src  d11   vbench 0  bench_buf
Xbd20     d20_src  d20   vbench 0  bench_buf
Xbd21     d21_src  d21   vbench 0  bench_buf
Xbd30     d30_src  d30   vbench 0  bench_buf
Xbd31     d31_src  d31   vbench 0  bench_buf

* ---------------------------------------------------------------------------
* Transmitter
* ---------------------------------------------------------------------------
Xckbuf    p0_in p1_in p2_in p3_in ck0_in ckb0_in ck1_in ckb1_in ck2_in ckb2_in ck3_in ckb3_in  p0 p1 p2 p3 ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3  vserck 0  tx_ckbuf
Xmux2_0   d00 d01 ck0 ckb0 q0  vmux2_0 0  tx_mux2
Xmux2_1   d10 d11 ck1 ckb1 q1  vmux2_1 0  tx_mux2
Xmux2_2   d20 d21 ck2 ckb2 q2  vmux2_2 0  tx_mux2
Xmux2_3   d30 d31 ck3 ckb3 q3  vmux2_3 0  tx_mux2
Xmux4     q0 q1 q2 q3 p0 p1 p2 p3 serial vmux4 0  tx_mux4
Xdrv      serial vbench vbench vbench vbench vbench vbench vbench vbench pad vdrv 0  tx_drv

* ---------------------------------------------------------------------------
* Pad, line and termination
* ---------------------------------------------------------------------------
.include $ROOT/channel/line.sp
.include $ROOT/channel/pad.sp
Xline     quiet_a pad quiet_b quiet_c far quiet_d 0  line8mm
Xpad_near pad     0  pad_esd
Xpad_far  far     0  pad_esd
Xpad_a    quiet_a 0  pad_esd
Xpad_b    quiet_b 0  pad_esd
Xpad_c    quiet_c 0  pad_esd
Xpad_d    quiet_d 0  pad_esd
Xterm     far tap ref vterm 0  rx_term

* quiet neighbours, 50 ohm to VDD/2 at both ends
Rquiet_a1 quiet_a vbench 100
Rquiet_a2 quiet_a 0      100
Rquiet_b1 quiet_b vbench 100
Rquiet_b2 quiet_b 0      100
Rquiet_c1 quiet_c vbench 100
Rquiet_c2 quiet_c 0      100
Rquiet_d1 quiet_d vbench 100
Rquiet_d2 quiet_d 0      100

* A 10 Gohm shunt on every node lets the operating point converge while the d1 latch
* nodes of tx_mux2 float (ck low at t = 0). It leaks 70 pA at most.
.option rshunt=1e10
.tran 1p 5.3n

.control
run
* checks written by tercel.txbench
let first_slot = 1.1000e-09
let align_slot = 1.2875e-09
let bit_count  = 64
compose sent values 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
* end of written checks
let mid = vbench[0]/2
let supply = vbench[0]

* align on a clean transition
meas tran t_align when v(pad)=$&mid cross=1 td=$&align_slot
let latency_ps = (t_align - align_slot)*1e12
echo "latency_ps = $&latency_ps"

* sample each bit in the middle of its UI
let errors = 0
let k = 0
while k lt bit_count
  let t_sample = first_slot + t_align - align_slot + (k + 0.5)*62.5e-12
  meas tran v_sample find v(pad) at=$&t_sample
  let got = v_sample gt mid
  if got ne sent[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "bit_errors = $&errors"
echo "bits = $&bit_count"
let ones_pct = 100*mean(sent)
echo "ones_pct = $&ones_pct"

* energy per bit of each supply
let t_end = first_slot + bit_count*62.5e-12
meas tran q_mux2_0 integ i(vmux2_0) from=$&first_slot to=$&t_end
meas tran q_mux2_1 integ i(vmux2_1) from=$&first_slot to=$&t_end
meas tran q_mux2_2 integ i(vmux2_2) from=$&first_slot to=$&t_end
meas tran q_mux2_3 integ i(vmux2_3) from=$&first_slot to=$&t_end
meas tran q_mux4   integ i(vmux4)   from=$&first_slot to=$&t_end
meas tran q_drv    integ i(vdrv)    from=$&first_slot to=$&t_end
meas tran q_term   integ i(vterm)   from=$&first_slot to=$&t_end
meas tran q_serck  integ i(vserck)  from=$&first_slot to=$&t_end
let scale = -supply*1e12/bit_count
let mux2_pj_per_bit  = (q_mux2_0 + q_mux2_1 + q_mux2_2 + q_mux2_3)*scale
let mux4_pj_per_bit  = q_mux4*scale
let drv_pj_per_bit   = q_drv*scale
let term_pj_per_bit  = q_term*scale
let serck_pj_per_bit = q_serck*scale
echo "mux2_pj_per_bit = $&mux2_pj_per_bit"
echo "mux4_pj_per_bit = $&mux4_pj_per_bit"
echo "drv_pj_per_bit = $&drv_pj_per_bit"
echo "term_pj_per_bit = $&term_pj_per_bit"
echo "serck_pj_per_bit = $&serck_pj_per_bit"
write tx.raw v(pad) v(serial) v(q0) v(q1) v(q2) v(q3) v(p0) v(ck0) v(d00) v(d01)
.endc
.end
