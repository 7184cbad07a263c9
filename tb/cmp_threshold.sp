* cmp_threshold.sp    comparator trip against V_T behind the stage

* ==========================================================================
* Stage, test gate and comparator
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xbias    iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd 0              rx_bias
Xgate    vcm_ref vcm_ref steps_p steps_n refp refn vcm_ref test_en step_pol threshold
+        ib_test vdd 0                                                     rx_testgate
Xcore    gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+        vdd 0                                                             rx_core
Xcmp     outp outn refp refn clk dout test_en vdd 0                        rx_strongarm
Xnext    outp outn vcm_ref 0                                               next_stage

* Wiring of the whole stage
Cwire_p  outp  0  8f
Cwire_n  outn  0  8f
Cwref_p  refp  0  5f
Cwref_n  refn  0  5f

* The pair's input ramps in place of the step, by 0.25 mV a clock: up with
* the reference at +V_T, then down with it at -V_T. At the four corners the
* trip lies at 25.6 to 30.4 mV of input, so each ramp spans 23 to 32.5 mV,
* and at each clock edge it lies on an odd multiple of 0.125 mV.
Vramp    ramp    0  pwl(0 23m  100n 23m  860n 32.5m  860.1n -23m  960n -23m  1720n -32.5m)
Bp       gp      0  v = v(vcm_ref) + v(ramp) / 2
Bn       gn      0  v = v(vcm_ref) - v(ramp) / 2

* ==========================================================================
* Test pins through kit inverters
* ==========================================================================

* test_en and threshold high from 10 ns, step_pol low from 860 ns; 50 MHz
* clock rising at 10 ns + k 20 ns
Vtest_b  test_b  0  pwl(0 {vdd}  10n {vdd}  10.1n 0)
Vpol_b   pol_b   0  pwl(0 {vdd}  10n {vdd}  10.1n 0  860n 0  860.1n {vdd})
Vclk_b   clk_b   0  pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Xinv_test  test_b  0 0 vdd vdd test_en    sky130_fd_sc_hd__inv_2
Xinv_thr   test_b  0 0 vdd vdd threshold  sky130_fd_sc_hd__inv_2
Xinv_pol   pol_b   0 0 vdd vdd step_pol   sky130_fd_sc_hd__inv_2
Xinv_clk   clk_b   0 0 vdd vdd clk        sky130_fd_sc_hd__inv_2

.control
save v(dout) v(vdd) v(outp) v(outn) v(refp) v(refn)
tran 50p 1720n 0 250p
meas tran supply_volts avg v(vdd) from=0 to=1720n
let half = supply_volts / 2
let period = 20n

* Each trip is the output difference 0.4 ns before the clk edge whose
* decision changed dout, less half the output's move in one clock
meas tran up_at when v(dout) = half rise=1 from=200n to=860n
meas tran down_at when v(dout) = half fall=1 from=1060n to=1720n
let up_edge = 10n + floor((up_at - 10n) / period) * period - 0.4n
let up_last = up_edge - period
let down_edge = 10n + floor((down_at - 10n) / period) * period - 0.4n
let down_last = down_edge - period
meas tran outp_up find v(outp) at=$&up_edge
meas tran outn_up find v(outn) at=$&up_edge
meas tran outp_up_last find v(outp) at=$&up_last
meas tran outn_up_last find v(outn) at=$&up_last
meas tran refp_up find v(refp) at=$&up_edge
meas tran refn_up find v(refn) at=$&up_edge
meas tran outp_down find v(outp) at=$&down_edge
meas tran outn_down find v(outn) at=$&down_edge
meas tran outp_down_last find v(outp) at=$&down_last
meas tran outn_down_last find v(outn) at=$&down_last
meas tran refp_down find v(refp) at=$&down_edge
meas tran refn_down find v(refn) at=$&down_edge

let trip_pos_mv = (outp_up - outn_up + outp_up_last - outn_up_last) / 2 * 1e3
let trip_neg_mv = (outp_down - outn_down + outp_down_last - outn_down_last) / 2 * 1e3
let reference_pos_mv = (refp_up - refn_up) * 1e3
let reference_neg_mv = (refp_down - refn_down) * 1e3
echo "trip_pos_mv = $&trip_pos_mv"
echo "trip_neg_mv = $&trip_neg_mv"
echo "reference_pos_mv = $&reference_pos_mv"
echo "reference_neg_mv = $&reference_neg_mv"
.endc
.end
