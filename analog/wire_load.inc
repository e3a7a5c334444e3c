* ---------------------------------------------------------------------------
* wire_load.inc : local wire load scale, 1 for sign-off
* ---------------------------------------------------------------------------
.param wscale=1
