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

* Holds, then two PRBS7 periods. Steps of up to 10 ps give the eye within
* 0.06 points of 5 ps steps at the four corners, in three quarters of the
* time. At 20 ps the run stopped on a time step too small at tt.
destroy all
save v(outp) v(outn)
tran 5p 152n 0 10p
let vout = v(outp) - v(outn)
linearize vout
wrdata eye_tran.txt vout
.endc
.end
