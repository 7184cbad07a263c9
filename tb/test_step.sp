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
Xgate    inp inn gp gn refp refn vcm_ref test_en step_pol threshold ib_test vdd 0
+                                                                         rx_testgate
Xcore    gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+        vdd 0                                                            rx_core

* Nominal output load
Cout_p   outp  0  200f
Cout_n   outn  0  200f

* The comparator's reference pair and its wiring
Xcmp     outp outn refp refn 0 dout test_en vdd 0                         rx_strongarm
Cwire_p  refp  0  5f
Cwire_n  refn  0  5f

* Inputs held at the common mode from 50 ohm, as by an idle channel
Vsrc     src   0    {vcm}
Rsrc_p   src   inp  50
Rsrc_n   src   inn  50

* ==========================================================================
* Test pins through kit inverters
* ==========================================================================

* As from the sequencer, test_en and step_pol rise together at 10 ns, and
* the sign turns every 160 ns, with threshold high for the last two signs.
* Each phase is read 80 to 160 ns after it starts.
Vtest_b  test_b  0  pwl(0 {vdd}  10n {vdd}  10.1n 0)
Vpol_b   pol_b   0  pwl(0 {vdd}  10n {vdd}  10.1n 0  170n 0  170.1n {vdd}
+                       330n {vdd}  330.1n 0  490n 0  490.1n {vdd})
Vthr_b   thr_b   0  pwl(0 {vdd}  330n {vdd}  330.1n 0)
Xinv_test  test_b  0 0 vdd vdd test_en    sky130_fd_sc_hd__inv_2
Xinv_pol   pol_b   0 0 vdd vdd step_pol   sky130_fd_sc_hd__inv_2
Xinv_thr   thr_b   0 0 vdd vdd threshold  sky130_fd_sc_hd__inv_2

.control
save v(gp) v(gn) v(refp) v(refn) v(test_en) v(vdd)
tran 100p 650n 0 100p
let step = v(gp) - v(gn)
let reference = v(refp) - v(refn)
meas tran supply_volts avg v(vdd) from=90n to=650n
meas tran test_en_min min v(test_en) from=90n to=650n
meas tran pos_mean avg step from=90n to=169n
meas tran pos_high max step from=90n to=169n
meas tran pos_low min step from=90n to=169n
meas tran neg_mean avg step from=250n to=330n
meas tran neg_high max step from=250n to=330n
meas tran neg_low min step from=250n to=330n

* A step that still moves by 1 mV in its read window is not printed

* Threshold phases: the reference at the comparator, and the step again
meas tran ref_pos_max max reference from=90n to=169n
meas tran ref_pos_min min reference from=90n to=169n
meas tran ref_neg_max max reference from=250n to=330n
meas tran ref_neg_min min reference from=250n to=330n
meas tran thr_pos_mean avg reference from=410n to=489n
meas tran thr_pos_high max reference from=410n to=489n
meas tran thr_pos_low min reference from=410n to=489n
meas tran thr_neg_mean avg reference from=570n to=650n
meas tran thr_neg_high max reference from=570n to=650n
meas tran thr_neg_low min reference from=570n to=650n
meas tran step_thr_pos avg step from=410n to=489n
meas tran step_thr_neg avg step from=570n to=650n

let test_en_high = test_en_min gt supply_volts / 2
let pos_settled = (pos_high - pos_low) lt 1m
let neg_settled = (neg_high - neg_low) lt 1m
let thr_pos_settled = (thr_pos_high - thr_pos_low) lt 1m
let thr_neg_settled = (thr_neg_high - thr_neg_low) lt 1m
let step_pos_mv = pos_mean * 1e3
let step_neg_mv = neg_mean * 1e3
let threshold_pos_mv = thr_pos_mean * 1e3
let threshold_neg_mv = thr_neg_mean * 1e3
let ref_sign = abs(ref_pos_max)
let ref_sign = abs(ref_pos_min) gt ref_sign ? abs(ref_pos_min) : ref_sign
let ref_sign = abs(ref_neg_max) gt ref_sign ? abs(ref_neg_max) : ref_sign
let ref_sign = abs(ref_neg_min) gt ref_sign ? abs(ref_neg_min) : ref_sign
let ref_sign_uv = ref_sign * 1e6
let gain_threshold_pos = thr_pos_mean / step_thr_pos
let gain_threshold_neg = thr_neg_mean / step_thr_neg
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
  echo "ref_sign_uv = $&ref_sign_uv"
  if thr_pos_settled eq 1
    echo "threshold_pos_mv = $&threshold_pos_mv"
    echo "gain_threshold_pos = $&gain_threshold_pos"
  else
    echo "note: positive threshold not settled in its read window"
  end
  if thr_neg_settled eq 1
    echo "threshold_neg_mv = $&threshold_neg_mv"
    echo "gain_threshold_neg = $&gain_threshold_neg"
  else
    echo "note: negative threshold not settled in its read window"
  end
end
.endc
.end
