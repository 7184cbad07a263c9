* ==========================================================================
* rx_gain.spice    whole receive gain stage
* ==========================================================================

* --------------------------------------------------------------------------
* Analog blocks
* --------------------------------------------------------------------------

* cm_amp and cm_ctl are ports here only for the loop-gain bench.
.subckt rx_gain_analog inp inn outp outn vcm_ref iref cm_amp cm_ctl
+ clk_cmp test_en step_pol threshold dout vdd vss
Xbias  iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd vss          rx_bias
Xgate  inp inn gp gn refp refn vcm_ref test_en step_pol threshold ib_test vdd vss
+                                                                      rx_testgate
Xcore  gp gn outp outn vcm_ref cm_amp cm_ctl ib_pair ib_loadp ib_loadn ib_cmfb
+      vdd vss                                                         rx_core
Xcmp   outp outn refp refn clk_cmp dout test_en vdd vss                rx_strongarm

* Bias lines run across the block, near 100 um each
Cwire_ibpair   ib_pair   vss  15f
Cwire_ibloadp  ib_loadp  vss  15f
Cwire_ibloadn  ib_loadn  vss  15f
Cwire_ibcmfb   ib_cmfb   vss  15f
Cwire_ibtest   ib_test   vss  15f

* Pins to the pass gates, and the outputs to the comparator and pins
Cwire_inp      inp       vss   8f
Cwire_inn      inn       vss   8f
Cwire_outp     outp      vss   8f
Cwire_outn     outn      vss   8f

* Threshold references from the ladder to the comparator
Cwire_refp     refp      vss   5f
Cwire_refn     refn      vss   5f
.ends rx_gain_analog

* --------------------------------------------------------------------------
* Whole stage with the gate-level sequencer
* --------------------------------------------------------------------------
.subckt rx_gain inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd vss
Xanalog inp inn outp outn vcm_ref iref cm cm clk_cmp test_en step_pol threshold dout vdd vss
+       rx_gain_analog
Xseq    clk rst_n test_start dout test_en step_pol threshold clk_cmp test_pass vdd vss
+       rx_sequencer
.ends rx_gain

* --------------------------------------------------------------------------
* Whole stage with the sequencer's outputs tied idle
* --------------------------------------------------------------------------

* For benches in which no logic acts: kit tie cells stand in for the
* sequencer, which keeps the test path off as in normal operation.
.subckt rx_gain_idle inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd vss
Xanalog inp inn outp outn vcm_ref iref cm cm clk_cmp test_en step_pol threshold dout vdd vss
+       rx_gain_analog
Xseq    clk rst_n test_start dout test_en step_pol threshold clk_cmp test_pass vdd vss
+       rx_sequencer_idle
.ends rx_gain_idle
