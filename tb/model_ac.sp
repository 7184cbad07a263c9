* model_ac.sp    the Verilog-A model in the ac bench's source and load

.include model_params.inc
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}

* 50 ohm differential source at the input common mode
Vsrcp    srcp  0  dc {vcm} ac 0.5
Vsrcn    srcn  0  dc {vcm} ac 0.5 180
Rsrcp    srcp  inp  50
Rsrcn    srcn  inn  50

Nstage   inp inn outp outn vcm_ref vdd 0  rx_gain
Xnext    outp outn vcm_ref 0              next_stage

.control
pre_osdi $ROOT/build/model/rx_gain.osdi
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
ac dec 40 1e6 20e9
let gain    = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata model_response.txt gain_re gain_im
.endc
.end
