* ---------------------------------------------------------------------------
* clk_ppf.sp : one-stage RC-CR polyphase filter
* ---------------------------------------------------------------------------
* I is taken from the CR branch and Q from the RC branch, so Q lags I by
* 90 degrees at every corner and only the ratio wRC moves. The block has no
* supply pins, so its wire loads return to the global ground.
.subckt clk_ppf inp inn ip in qp qn

* harmonic filter
* The CR branch passes the clock's third harmonic at about twice the relative
* level of the fundamental and the RC branch at about half, which pulls the I
* and Q crossings toward each other. This pole with the amplifier's 260 ohm
* loads lowers the harmonics before the split.
Cfp    inp  0    {60f*cscale}    ; pole at 10 GHz with 260 ohm
Cfn    inn  0    {60f*cscale}

* CR branch (I)
Chp_p  inp  ip   {10f*cscale}    ; wRC = 1.0 at 8 GHz with 2k
Chp_n  inn  in   {10f*cscale}
Rhp_p  ip   cm   {2k*rscale}     ; 2k keeps the loss from a 400 ohm source near 2 dB
Rhp_n  in   cm   {2k*rscale}

* RC branch (Q)
Rlp_p  inp  qp   {2k*rscale}
Rlp_n  inn  qn   {2k*rscale}
Clp_p  qp   cm   {10f*cscale}
Clp_n  qn   cm   {10f*cscale}

* common-mode bias
* The clock currents cancel at cm, so it is an AC ground. These resistors
* give cm, and with it the I outputs, the input common mode.
Rcm_p  inp  cm   {20k*rscale}
Rcm_n  inn  cm   {20k*rscale}

Cip    ip   0    {0.15f*wscale}
Cin    in   0    {0.15f*wscale}
Cqp    qp   0    {0.15f*wscale}
Cqn    qn   0    {0.15f*wscale}
Ccm    cm   0    {0.15f*wscale}
.ends clk_ppf
