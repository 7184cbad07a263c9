* noise.sp    input-referred noise from 200 kHz to 2 GHz

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* The ac bench's 50 ohm differential source. Its resistors are noiseless, so
* the figures hold the stage's own noise with the source impedance present.
Vsrcp    srcp  0  dc {vcm} ac 0.5
Vsrcn    srcn  0  dc {vcm} ac 0.5 180
Rsrcp    srcp  inp  50  noisy=0
Rsrcn    srcn  inn  50  noisy=0

.control
set wr_singlescale
set wr_vecnames

* The AC values of both sources excite the input, so inoise is referred to
* the differential input. The sweep spans exactly four decades, because a
* decade sweep from 1 MHz stops short of 2 GHz. One summary over the band
* puts every device's integrated contribution into noise2.
noise v(outp,outn) vsrcp dec 40 200e3 2e9 1

* Spectral densities
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* Integrated totals and contributions
setplot noise2
print all > noise_summary.txt
.endc
.end
