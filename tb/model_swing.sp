* model_swing.sp    200 MHz tone through the Verilog-A model

.include model_params.inc
.include swing_amplitude.inc
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Nstage   inp inn outp outn vcm_ref vdd 0      rx_gain
Nload    outp outn loadp loadn vcm_ref vdd 0  rx_gain
Cloadp   loadp 0  200f
Cloadn   loadn 0  200f

* 200 MHz tone from 50 ohm, as in the hd3 bench
Vsrcp    srcp  0  dc {vcm} sin({vcm} {amplitude} 200e6)
Vsrcn    srcn  0  dc {vcm} sin({vcm} {amplitude} 200e6 0 0 180)
Rsrcp    srcp  inp  50
Rsrcn    srcn  inn  50

.control
pre_osdi $ROOT/build/model/rx_gain.osdi
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
tran 5p 70n 20n 5p
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata swing.txt vin vout
.endc
.end
