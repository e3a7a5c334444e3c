* ---------------------------------------------------------------------------
* rx_term.sp : split receive termination with replica reference
* ---------------------------------------------------------------------------
.subckt rx_term pad tap ref vdd vss

* line termination
Rdown   pad   vss   {100*rscale}    ; with Rtop and Rtap, 50 ohm to vdd/2 at the pad
Rtop    vdd   tap   {50*rscale}     ; equal halves put tap at (pad + vdd)/2
Rtap    tap   pad   {50*rscale}     ; as Rtop

* replica divider
Rrtop   vdd   ref   {2k*rscale}     ; 40 times Rtop, 87 uA from vdd
Rrtap   ref   mid   {2k*rscale}     ; as Rrtop
Rrdown  mid   vss   {4k*rscale}     ; 40 times Rdown, so mid rests at vdd/2
Cref    ref   vss   {200f*cscale}   ; 0.3 ns against kickback through the twin gate

* local wire load
Ctap    tap   vss   {0.15f*wscale}
Cref_w  ref   vss   {0.15f*wscale}
Cmid    mid   vss   {0.15f*wscale}
.ends rx_term
