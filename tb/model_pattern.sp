* model_pattern.sp    stage's waveform at the eye's amplitude and band, for the fit

* ==========================================================================
* Stage under test and its load, as in the eye bench
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* ==========================================================================
* Source and channel
* ==========================================================================

* A hold, then the first bits of PRBS9 at the eye's level and bit rate, PWL
* sources srcp and srcn written by model/bench.py. The pattern is not the
* PRBS7 that the eye is judged on.
.include pattern_source.inc

* The eye bench's channel, so that the stage sees the eye's band
.include $ROOT/tb/eye_channel.spice

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
tran 5p 55n 0 5p
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata model_pattern.txt vin vout
.endc
.end
