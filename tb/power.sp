* power.sp    supply power with the test path off

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/build/rx_sequencer.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/idle_pins.spice

* iref is drawn from the stage's own supply, so Vdd carries both
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xdut     inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd 0  rx_gain
Xpins    clk rst_n test_start vdd 0                                       idle_pins
Xnext    outp outn vcm_ref 0                                              next_stage

* Inputs held at the common mode from 50 ohm
Vsrc     src   0    {vcm}
Rsrcp    src   inp  50
Rsrcn    src   inn  50

.control
save i(vdd) v(vdd) v(xdut.test_en)
tran 1n 600n 0 1n
let supply = -i(vdd)
meas tran supply_mean avg supply from=500n to=600n
meas tran supply_volts avg v(vdd) from=500n to=600n
meas tran test_en_max max v(xdut.test_en) from=500n to=600n
let power_mw = supply_mean * supply_volts * 1e3
let test_en_high = test_en_max gt supply_volts / 2
echo "test_en = $&test_en_high"

* No power figure unless the test path is off
if test_en_high eq 0
  echo "power_mw = $&power_mw"
else
  echo "note: power not printed, test_en is high"
end
.endc
.end
