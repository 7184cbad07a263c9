* ==========================================================================
* common_mode.spice    vcm_ref level, referred to the supply
* ==========================================================================

* vcm_ref hangs V_CM below vdd, so the load's devices see the same room at
* both ends of the supply. The signoff header sets vdd before this file.
.param v_cm = 0.72
.param vcm  = {vdd - v_cm}

* The input's common mode, which the range records move about vcm_ref
.param vcm_in = {vcm}
