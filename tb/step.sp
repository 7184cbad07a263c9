* step.sp    settling of a 100 mV differential input step

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* ==========================================================================
* Step source
* ==========================================================================

* -50 mV to +50 mV differential from 50 ohm, 50 ps linear edge at 3 ns
Vsrcp    srcp  0  pwl(0 {vcm - 0.025}  2.975n {vcm - 0.025}  3.025n {vcm + 0.025})
Vsrcn    srcn  0  pwl(0 {vcm + 0.025}  2.975n {vcm + 0.025}  3.025n {vcm - 0.025})
Rsrcp    srcp  inp  50
Rsrcn    srcn  inn  50

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
tran 2p 14n 0 2p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata step.txt vin vout
.endc
.end
