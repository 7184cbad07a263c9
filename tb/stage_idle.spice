* ==========================================================================
* stage_idle.spice    stage under test with idle logic, and its load
* ==========================================================================

* The whole stage with the sequencer's outputs tied idle, its digital pins
* driven by kit inverters, iref from the stage's own supply, and the next
* stage's input path as load.
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/spice/rx_sequencer_idle.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/idle_pins.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xdut     inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd 0  rx_gain_idle
Xpins    clk rst_n test_start vdd 0                                       idle_pins
Xnext    outp outn vcm_ref 0                                              next_stage
