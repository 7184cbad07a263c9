* ==========================================================================
* eye_channel.spice    6 dB channel of the eye benches, both sides
* ==========================================================================

* The channel of tb/eye.sp, shared with the model bench so that the
* transistors and the model see the same one. The including deck drives
* srcp and srcn, and the stage's inputs are inp and inn.
.include $ROOT/tb/channel.spice

* C_ch for 6.0 dB at 1 GHz with the stage attached, set at tt
.param c_channel = 1.566p

* The PWL sources swing about 0 V, and these lift them to the input's
* common mode
* and carry the AC drive of the loss measurement
Vacp     chanp  srcp  dc {vcm_in} ac 0.5 180
Vacn     chann  srcn  dc {vcm_in} ac 0.5
Xchanp   chanp inp 0  channel cch={c_channel}
Xchann   chann inn 0  channel cch={c_channel}
