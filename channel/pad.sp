* ---------------------------------------------------------------------------
* pad.sp : pad and ESD load at each line end
* ---------------------------------------------------------------------------
* Not scaled by cscale. The 150 fF of pad and ESD is an estimate for the interposer
* side rather than a kit capacitor.
.subckt pad_esd pad gnd
Cpad    pad   gnd   150f
.ends pad_esd
