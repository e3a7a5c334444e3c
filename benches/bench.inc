* ---------------------------------------------------------------------------
* bench.inc : bench drivers, source buffers and register outputs
* ---------------------------------------------------------------------------
* Every bench data source reaches the circuit through two ASAP7 inverters, and
* every serialiser clock through one ahead of tx_ckbuf, so edges and source
* impedance are those of real gates.
.subckt bench_buf a z vdd vss nout=2 pout=3
N1n   mid  a    vss  vss  nmos_lvt l=20n nfin=2
N1p   mid  a    vdd  vdd  pmos_lvt l=20n nfin=3
N2n   z    mid  vss  vss  nmos_lvt l=20n nfin={nout}
N2p   z    mid  vdd  vdd  pmos_lvt l=20n nfin={pout}
Cmid  mid  vss  0.15f
Cz    z    vss  0.15f
.ends bench_buf

* first stage of a serialiser clock, ahead of tx_ckbuf
.subckt bench_inv a z vdd vss
Nn    z    a    vss  vss  nmos_lvt l=20n nfin=2
Np    z    a    vdd  vdd  pmos_lvt l=20n nfin=3
Cz    z    vss  0.15f
.ends bench_inv

* register output, one inverter from a static level
.subckt bench_reg a z vdd vss nfin=2
Nn    z    a    vss  vss  nmos_lvt l=20n nfin={nfin}
Np    z    a    vdd  vdd  pmos_lvt l=20n nfin={nfin}
Cz    z    vss  0.15f
.ends bench_reg

* static levels for enables and unused code lines
Vbench_n  vbench_n 0  0
Xon       vbench_n on  vbench 0  bench_reg
Xhi       vbench_n hi  vbench 0  bench_reg
Xlo       vbench   lo  vbench 0  bench_reg

* ---------------------------------------------------------------------------
* Neighbour line driver
* ---------------------------------------------------------------------------
* A bench source for a neighbour line, with the pad edge and the 50 ohm of
* tx_drv but one segment and no enables. It is not counted in the lane.
.subckt bench_nbr a pad vdd vss
N1n   ab   a    vss  vss  nmos_lvt l=20n nfin=3     ; as tx_drv's input stage
N1p   ab   a    vdd  vdd  pmos_lvt l=20n nfin=4
N2n   aa   ab   vss  vss  nmos_lvt l=20n nfin=10
N2p   aa   ab   vdd  vdd  pmos_lvt l=20n nfin=14
N3n   g    aa   vss  vss  nmos_lvt l=20n nfin=20    ; fanout 20 into the output pair
N3p   g    aa   vdd  vdd  pmos_lvt l=20n nfin=28
N4n   out  g    vss  vss  nmos_lvt l=20n nfin=400   ; 17 ohm, 49 with Rout at tt
N4p   out  g    vdd  vdd  pmos_lvt l=20n nfin=540
Rout  out  pad  {32*rscale}                        ; keeps the source near linear
Cab   ab   vss  0.15f
Caa   aa   vss  0.15f
Cg    g    vss  0.3f
Cout  out  vss  0.3f
.ends bench_nbr
