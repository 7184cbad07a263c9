* hd3.sp    third harmonic at 400 mVpp differential output, 200 MHz

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* 200 MHz tone from 50 ohm, amplitude set below
Vsrcp    srcp  0  dc {vcm} ac 0.5      sin({vcm} 0.05 200e6)
Vsrcn    srcn  0  dc {vcm} ac 0.5 180  sin({vcm} 0.05 200e6 0 0 180)
Rsrcp    srcp  inp  50
Rsrcn    srcn  inn  50

.control
* vcm_ref's level, kept in a variable since each analysis opens a new plot
let vcm_level = @vref[dc]
set vcm_level = "$&vcm_level"
set wr_singlescale
set wr_vecnames

* Source amplitude for 400 mVpp from the small-signal gain
save v(outp) v(outn)
ac lin 1 200e6 200e6
let response = mag(v(outp) - v(outn))
let amplitude = 0.2 / response / 2

* Then once more from the measured swing, for the compression. Only the
* last ten periods are kept, clear of the start. The amplitude is kept in a
* variable, since each analysis opens a new plot. Steps of up to 20 ps give
* HD3 within 0.03 dB of 5 ps steps at tt, in a third of the time.
set amplitude = "$&amplitude"
foreach pass 1 2
  alter @vsrcp[sin] = [ $vcm_level $amplitude 200e6 ]
  alter @vsrcn[sin] = [ $vcm_level $amplitude 200e6 0 0 180 ]
  tran 5p 70n 20n 20p
  let vout = v(outp) - v(outn)
  meas tran vout_max max vout
  meas tran vout_min min vout
  let amplitude = $amplitude * 0.4 / (vout_max - vout_min)
  set amplitude = "$&amplitude"
end
linearize vout
wrdata hd3.txt vout
.endc
.end
