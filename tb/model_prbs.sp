* model_prbs.sp    PRBS eye of the Verilog-A model through the 6 dB channel

* ==========================================================================
* Stage and load, both the model fitted at the corner
* ==========================================================================
.include model_params.inc
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Nstage   inp inn outp outn vcm_ref vdd 0      rx_gain
Nload    outp outn loadp loadn vcm_ref vdd 0  rx_gain
Cloadp   loadp 0  200f
Cloadn   loadn 0  200f

* ==========================================================================
* Source and channel, as in the eye bench
* ==========================================================================
.include $ROOT/tb/channel.spice
.include prbs_source.inc

* The PWL sources swing about 0 V, as in the eye bench's channel
Vacp     chanp  srcp  dc {vcm} ac 0.5 180
Vacn     chann  srcn  dc {vcm} ac 0.5
Xchanp   chanp inp 0  channel cch={c_channel}
Xchann   chann inn 0  channel cch={c_channel}

.control
pre_osdi $ROOT/build/model/rx_gain.osdi
set wr_singlescale
set wr_vecnames

* Channel loss with the model's input attached
save v(inp) v(inn)
ac dec 50 1e6 3e9
let response = mag(v(inp) - v(inn))
let loss_db = db(response[0]) - db(response)
wrdata eye_ac.txt loss_db

* Holds, then two periods
destroy all
save v(outp) v(outn)
tran 10p $&stop_time 0 10p
let vout = v(outp) - v(outn)
linearize vout
wrdata eye_tran.txt vout
.endc
.end
