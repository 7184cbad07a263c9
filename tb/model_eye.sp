* model_eye.sp    PRBS7 eye of the Verilog-A model in the eye bench's drive and load

* ==========================================================================
* Stage, the model fitted at the corner, and the next stage's transistors
* ==========================================================================
.include model_params.inc
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Nstage   inp inn outp outn vcm_ref vdd 0  rx_gain
Xnext    outp outn vcm_ref 0              next_stage

* ==========================================================================
* Source and channel, those of tb/eye.sp
* ==========================================================================
* PRBS7 PWL sources srcp and srcn, written by measure/prbs.py
.include $ROOT/build/tb/eye_source.inc
.include $ROOT/tb/eye_channel.spice

.control
pre_osdi $ROOT/build/model/rx_gain.osdi
set wr_singlescale
set wr_vecnames

* Channel loss with the model attached
save v(inp) v(inn)
ac dec 50 1e6 3e9
let response = mag(v(inp) - v(inn))
let loss_db = db(response[0]) - db(response)
wrdata eye_ac.txt loss_db

* Holds, then two PRBS7 periods, as in tb/eye.sp
destroy all
save v(outp) v(outn)
tran 5p 152n 0 5p
let vout = v(outp) - v(outn)
linearize vout
wrdata eye_tran.txt vout
.endc
.end
