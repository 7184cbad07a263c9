* selftest_reads.sp    self-test reads with the sequencer's outputs from kit inverters

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xdut     inp inn outp outn vcm_ref iref cm cm clk_cmp test_en step_pol threshold dout
+        vdd 0                                                            rx_gain_analog
Xnext    outp outn vcm_ref 0                                              next_stage

* dout sees a kit cell input, as at the sequencer's sampling flip-flop
Xload_dout  dout  0 0 vdd vdd dout_b  sky130_fd_sc_hd__inv_1

* Inputs held at the common mode from 50 ohm, as by an idle channel
Vsrc     src   0    {vcm}
Rsrc_p   src   inp  50
Rsrc_n   src   inn  50

* ==========================================================================
* Sequencer's outputs through kit inverters
* ==========================================================================

* The gate-level sequencer's timing after the clk edge at t0 = 30 ns that
* starts the test: test_en up 0.66 ns and step_pol 0.49 ns after it, the
* sign turning every 8 cycles and threshold high for the last 16, and
* clk_cmp rising 0.3 ns after each of the next 32 edges. The selftest bench
* with that sequencer starts the test at 130 ns, after its reset and the
* start synchroniser, from the same operating point. Each pin is driven by
* an inv_1, the drive of the sequencer's own output cells (dfrtp_1 for
* test_en, step_pol and threshold, dlclkp_1 for clk_cmp).
.param t0 = 30n
Vtest_b  test_b  0  pwl(0 {vdd}  {t0 + 0.45n} {vdd}  {t0 + 0.55n} 0
+                       {t0 + 640.45n} 0  {t0 + 640.55n} {vdd})
Vpol_b   pol_b   0  pwl(0 {vdd}  {t0 + 0.3n} {vdd}  {t0 + 0.4n} 0
+                       {t0 + 160.3n} 0  {t0 + 160.4n} {vdd}
+                       {t0 + 320.3n} {vdd}  {t0 + 320.4n} 0
+                       {t0 + 480.3n} 0  {t0 + 480.4n} {vdd})
Vthr_b   thr_b   0  pwl(0 {vdd}  {t0 + 320.3n} {vdd}  {t0 + 320.4n} 0
+                       {t0 + 640.3n} 0  {t0 + 640.4n} {vdd})
Vclk_b   clk_b   0  pulse({vdd} 0 {t0 + 20.15n} 100p 100p 9.9n 20n)
Xinv_test  test_b  0 0 vdd vdd test_en    sky130_fd_sc_hd__inv_1
Xinv_pol   pol_b   0 0 vdd vdd step_pol   sky130_fd_sc_hd__inv_1
Xinv_thr   thr_b   0 0 vdd vdd threshold  sky130_fd_sc_hd__inv_1
Xinv_clk   clk_b   0 0 vdd vdd clk_cmp    sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(test_en) v(dout) v(outp) v(outn) v(xdut.refp) v(xdut.refn)
* Steps capped at 500 ps, as in the selftest bench
tran 50p 665n 0 500p
meas tran supply_volts avg v(vdd) from=10n to=660n
let half = supply_volts / 2
meas tran test_en_at when v(test_en) = half rise=1

* Reads as in the selftest bench: dout just after the falling clock edge of
* the read cycles, and the overdrive 0.4 ns before the deciding edge, signed
* by the right read. A pass is every read right.
let period = 20n
let sign_margin = 1
let threshold_margin = 1
let reference_least = 1
let right_reads = 0
foreach cycle 4 5 6 7 12 13 14 15 20 21 22 23 28 29 30 31
  let read_at = test_en_at + $cycle * period + 9.5n
  let edge_at = test_en_at + $cycle * period - 1n
  meas tran dout_at find v(dout) at=$&read_at
  meas tran outp_at find v(outp) at=$&edge_at
  meas tran outn_at find v(outn) at=$&edge_at
  meas tran refp_at find v(xdut.refp) at=$&edge_at
  meas tran refn_at find v(xdut.refn) at=$&edge_at
  let input_at = outp_at - outn_at - refp_at + refn_at
  let bit = dout_at gt half
  let positive = ($cycle lt 8) or (($cycle ge 16) and ($cycle lt 24))
  let overdrive = positive ? input_at : -input_at
  let right_reads = right_reads + (bit eq positive)
  if $cycle lt 16
    let sign_margin = overdrive lt sign_margin ? overdrive : sign_margin
  else
    let threshold_margin = overdrive lt threshold_margin ? overdrive : threshold_margin
    let reference = abs(refp_at - refn_at)
    let reference_least = reference lt reference_least ? reference : reference_least
  end
  echo "read_$cycle = $&bit"
end
let sign_margin_mv = sign_margin * 1e3
let threshold_margin_mv = threshold_margin * 1e3
let reference_least_mv = reference_least * 1e3
let pass = right_reads eq 16
let test_en_ns = test_en_at * 1e9
echo "test_en_ns = $&test_en_ns"
echo "right_reads = $&right_reads"
echo "sign_margin_mv = $&sign_margin_mv"
echo "threshold_margin_mv = $&threshold_margin_mv"
echo "reference_least_mv = $&reference_least_mv"
echo "pass = $&pass"
.endc
.end
