* model_blocks.sp    block simulations that the model is fitted to

* ==========================================================================
* Stage under test, source and load as in the ac bench
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

Vsrcp    srcp  0  dc {vcm} ac 0.5
Vsrcn    srcn  0  dc {vcm} ac 0.5 180
Rsrcp    drivep  inp  50
Rsrcn    driven  inn  50

* Differential DC offset in series with the source, zero but in the sweep
Vsweep   sweep  0  dc 0
Esweepp  drivep srcp  sweep 0  0.5
Esweepn  driven srcn  sweep 0  -0.5

* Test currents into the outputs for the output resistance, off at first
Itestp   0  outp  dc 0 ac 0
Itestn   0  outn  dc 0 ac 0

* A second copy of the load, held by ideal sources, for its admittance
Vloadp   loadp 0  dc {vcm} ac 0.5
Vloadn   loadn 0  dc {vcm} ac 0.5 180
Xloadcopy loadp loadn vcm_ref 0  next_stage

.control
* vcm_ref's level, kept in a variable since each analysis opens a new plot
let vcm_level = @vref[dc]
set vcm_level = "$&vcm_level"
set wr_singlescale
set wr_vecnames

* --------------------------------------------------------------------------
* Gain, input admittance and load admittance
* --------------------------------------------------------------------------
save v(inp) v(inn) v(outp) v(outn) v(drivep) v(loadp) i(vloadp)
ac dec 40 1e6 20e9
let gain      = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re   = real(gain)
let gain_im   = imag(gain)
let y_in      = (v(drivep) - v(inp)) / 50 / v(inp)
let y_in_re   = real(y_in)
let y_in_im   = imag(y_in)
let y_load    = -i(vloadp) / v(loadp)
let y_load_re = real(y_load)
let y_load_im = imag(y_load)
wrdata model_ac.txt gain_re gain_im y_in_re y_in_im y_load_re y_load_im

* --------------------------------------------------------------------------
* Output resistance, differential test current at 1 MHz
* --------------------------------------------------------------------------
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @itestp[acmag] = 0.5
alter @itestn[acmag] = 0.5
alter @itestn[acphase] = 180
save v(outp) v(outn)
ac lin 1 1e6 1e6
let z_out = (v(outp) - v(outn)) / 2 / 0.5
let z_out_re = real(z_out)
let z_out_im = imag(z_out)
wrdata model_zout.txt z_out_re z_out_im

* --------------------------------------------------------------------------
* DC transfer, -400 to +400 mV differential at the source
* --------------------------------------------------------------------------
save v(inp) v(inn) v(outp) v(outn) i(vdd)
dc vsweep -0.4 0.4 0.05
let vin       = v(inp) - v(inn)
let vout      = v(outp) - v(outn)
let supply_ua = -i(vdd) * 1e6
wrdata model_dc.txt vin vout supply_ua

* --------------------------------------------------------------------------
* Common-mode step, vcm_ref up by 20 mV at 1 ns
* --------------------------------------------------------------------------
let vcm_stepped = $vcm_level + 0.02
alter @vref[pulse] = [ $vcm_level $&vcm_stepped 1n 50p 50p 1 2 ]
save v(outp) v(outn) v(vcm_ref)
tran 50p 41n 0 50p
let vcm_out = (v(outp) + v(outn)) / 2
let vcm_in  = v(vcm_ref)
linearize vcm_out vcm_in
wrdata model_cm.txt vcm_out vcm_in
.endc
.end
