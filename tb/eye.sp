* eye.sp    PRBS7 eye at 2 Gb/s through the 6 dB channel

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* ==========================================================================
* Source and channel
* ==========================================================================

* PRBS7 PWL sources srcp and srcn, written by measure/prbs.py
.include $ROOT/build/tb/eye_source.inc

* The channel, shared with the model bench
.include $ROOT/tb/eye_channel.spice

.control
set wr_singlescale
set wr_vecnames

* Channel loss with the stage attached
save v(inp) v(inn)
ac dec 50 1e6 3e9
let response = mag(v(inp) - v(inn))
let loss_db = db(response[0]) - db(response)
wrdata eye_ac.txt loss_db

* Holds, then two PRBS7 periods, in steps of up to 5 ps. At 10 ps the eye
* moved by 0.05 points at most, but the model's eye error, a difference of
* two eyes, by 1.3 % of itself, and at 20 ps the run stopped on a time step
* too small at tt.
destroy all
save v(outp) v(outn)
tran 5p 152n 0 5p
let vout = v(outp) - v(outn)
linearize vout
wrdata eye_tran.txt vout
.endc
.end
