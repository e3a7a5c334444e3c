* ---------------------------------------------------------------------------
* bench.inc : bench drivers, source buffers and register outputs
* ---------------------------------------------------------------------------
* Every bench clock and data source reaches the circuit through two ASAP7
* inverters, so edges and source impedance are those of real gates.
.subckt bench_buf a z vdd vss nout=2 pout=3
N1n   mid  a    vss  vss  nmos_lvt l=20n nfin=2
N1p   mid  a    vdd  vdd  pmos_lvt l=20n nfin=3
N2n   z    mid  vss  vss  nmos_lvt l=20n nfin={nout}
N2p   z    mid  vdd  vdd  pmos_lvt l=20n nfin={pout}
Cmid  mid  vss  0.15f
Cz    z    vss  0.15f
.ends bench_buf

* register output, one inverter from a static level
.subckt bench_reg a z vdd vss
Nn    z    a    vss  vss  nmos_lvt l=20n nfin=2
Np    z    a    vdd  vdd  pmos_lvt l=20n nfin=2
Cz    z    vss  0.15f
.ends bench_reg

* static levels for enables and unused code lines
Vbench_n  vbench_n 0  0
Xon       vbench_n on  vbench 0  bench_reg
Xhi       vbench_n hi  vbench 0  bench_reg
Xlo       vbench   lo  vbench 0  bench_reg
