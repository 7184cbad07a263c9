* cmfb.sp    common-mode loop gain by Tian's method

* ==========================================================================
* Stage under test, loop broken between cm_amp and cm_ctl
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/spice/rx_sequencer_idle.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/idle_pins.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xdut     inp inn outp outn vcm_ref iref cm_amp cm_ctl clk_cmp test_en step_pol threshold dout
+        vdd 0                                                         rx_gain_analog
Xseq     clk rst_n test_start dout test_en step_pol threshold clk_cmp test_pass vdd 0
+                                                                      rx_sequencer_idle
Xpins    clk rst_n test_start vdd 0                                    idle_pins
Xnext    outp outn vcm_ref 0                                           next_stage

* Inputs held at the common mode from 50 ohm
Vsrc     src   0    {vcm}
Rsrcp    src   inp  50
Rsrcn    src   inn  50

* Break: vinj in series, iinj into the amplifier's side
Vinj     cm_amp  cm_ctl  dc 0 ac 1
Iinj     0       cm_amp  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(cm_amp) i(vinj)
ac dec 40 1e4 20e9
let re_v1 = real(v(cm_amp))
let im_v1 = imag(v(cm_amp))
let re_i1 = real(i(vinj))
let im_i1 = imag(i(vinj))

* The first sweep is plot ac1
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e4 20e9
let re_v2 = real(v(cm_amp))
let im_v2 = imag(v(cm_amp))
let re_i2 = real(i(vinj))
let im_i2 = imag(i(vinj))
let re_v1 = ac1.re_v1
let im_v1 = ac1.im_v1
let re_i1 = ac1.re_i1
let im_i1 = ac1.im_i1
wrdata loop.txt re_v1 im_v1 re_i1 im_i1 re_v2 im_v2 re_i2 im_i2
.endc
.end
