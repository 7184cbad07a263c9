* ==========================================================================
* next_stage.spice    input path of the following stage, bench load
* ==========================================================================

* The next stage's pass gates, core and bias, on a supply of its own so
* that its current never reaches the power figure. Its test path is held
* off by a kit tie cell, and its outputs see a copy of the nominal load.
.subckt next_stage inp inn vcm_ref vss
Vsupply   vdd_next vss  {vdd}
Iref      vdd_next iref 50u
Xtie      vss vss vdd_next vdd_next tie_high tie_low  sky130_fd_sc_hd__conb_1
Xbias     iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd_next vss     rx_bias
Xgate     inp inn gp gn refp refn vcm_ref tie_low tie_low tie_low ib_test vdd_next vss
+                                                                         rx_testgate
Xcore     gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+         vdd_next vss                                                    rx_core
Cout_p    outp vss 200f
Cout_n    outn vss 200f
.ends next_stage
