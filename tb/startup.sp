* startup.sp    output common mode after the supply ramp

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/spice/rx_sequencer_idle.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/idle_pins.spice
.include $ROOT/tb/common_mode.spice

* Supply and iref ramp from 0 in 1 us, iref from the same supply. vcm_ref
* stays at 0 V until vdd passes V_CM, then follows vdd - V_CM, so no pin is
* driven below vss during the ramp.
Vdd      vdd     0  pwl(0 0  1u {vdd})
Vref     vcm_ref 0  pwl(0 0  {1u * v_cm / vdd} 0  1u {vcm})
Iref     vdd     iref  pwl(0 0  1u 50u)
Xdut     inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd 0  rx_gain_idle
Xpins    clk rst_n test_start vdd 0                                       idle_pins
Xnext    outp outn vcm_ref 0                                              next_stage

* Inputs held at the common mode from 50 ohm, ramping with it
Vsrc     src   0    pwl(0 0  {1u * v_cm / vdd} 0  1u {vcm})
Rsrcp    src   inp  50
Rsrcn    src   inn  50

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm_ref)
tran 1n 2u 0 1n uic
let outp = v(outp)
let outn = v(outn)
let vcm_ref = v(vcm_ref)
linearize outp outn vcm_ref
wrdata startup.txt outp outn vcm_ref
.endc
.end
