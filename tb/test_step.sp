* test_step.sp    self-test step of each sign at the pair's input

* ==========================================================================
* Test gate in test mode, loaded by the core
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xbias    iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd 0             rx_bias
Xgate    inp inn gp gn vcm_ref test_en step_pol ib_test vdd 0            rx_testgate
Xcore    gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+        vdd 0                                                            rx_core

* Nominal output load
Cout_p   outp  0  200f
Cout_n   outn  0  200f

* Inputs held at the common mode from 50 ohm, as by an idle channel
Vsrc     src   0    {vcm}
Rsrc_p   src   inp  50
Rsrc_n   src   inn  50

* ==========================================================================
* Test pins through kit inverters
* ==========================================================================

* As from the sequencer, test_en and step_pol rise together at 10 ns and the
* sign turns 160 ns later. Each sign is read 80 to 160 ns after it is applied.
Vtest_b  test_b  0  pwl(0 {vdd}  10n {vdd}  10.1n 0)
Vpol_b   pol_b   0  pwl(0 {vdd}  10n {vdd}  10.1n 0  170n 0  170.1n {vdd})
Xinv_test  test_b  0 0 vdd vdd test_en   sky130_fd_sc_hd__inv_2
Xinv_pol   pol_b   0 0 vdd vdd step_pol  sky130_fd_sc_hd__inv_2

.control
save v(gp) v(gn) v(test_en) v(vdd)
tran 100p 330n 0 100p
let step = v(gp) - v(gn)
meas tran supply_volts avg v(vdd) from=90n to=330n
meas tran test_en_min min v(test_en) from=90n to=330n
meas tran pos_mean avg step from=90n to=169n
meas tran pos_high max step from=90n to=169n
meas tran pos_low min step from=90n to=169n
meas tran neg_mean avg step from=250n to=330n
meas tran neg_high max step from=250n to=330n
meas tran neg_low min step from=250n to=330n

* A step that still moves by 1 mV in its read window is not printed
let test_en_high = test_en_min gt supply_volts / 2
let pos_settled = (pos_high - pos_low) lt 1m
let neg_settled = (neg_high - neg_low) lt 1m
let step_pos_mv = pos_mean * 1e3
let step_neg_mv = neg_mean * 1e3
echo "test_en = $&test_en_high"
if test_en_high eq 0
  echo "note: no step printed, test_en is low"
else
  if pos_settled eq 1
    echo "step_pos_mv = $&step_pos_mv"
  else
    echo "note: positive step not settled in its read window"
  end
  if neg_settled eq 1
    echo "step_neg_mv = $&step_neg_mv"
  else
    echo "note: negative step not settled in its read window"
  end
end
.endc
.end
