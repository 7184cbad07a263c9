* selftest.sp    self-test through the gate-level sequencer

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_gain.spice
.include $ROOT/build/rx_sequencer.spice
.include $ROOT/tb/next_stage.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xdut     inp inn outp outn vcm_ref iref clk rst_n test_start test_pass vdd 0  rx_gain
Xnext    outp outn vcm_ref 0                                              next_stage

* Inputs held at the common mode from 50 ohm, as by an idle channel
Vsrc     src   0    {vcm}
Rsrc_p   src   inp  50
Rsrc_n   src   inn  50

* ==========================================================================
* Clock and pins through kit inverters
* ==========================================================================

* 50 MHz, clk rising at 10 ns + k 20 ns; reset released at 25 ns, and
* test_start rising at 75 ns, two and a half cycles later as the tester's
* procedure asks, each clear of every clock edge
Vclk_b    clk_b    0  pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Vrst_b    rst_b    0  pwl(0 {vdd}  25n {vdd}  25.1n 0)
Vstart_b  start_b  0  pwl(0 {vdd}  75n {vdd}  75.1n 0)
Xinv_clk    clk_b    0 0 vdd vdd clk         sky130_fd_sc_hd__inv_2
Xinv_rst    rst_b    0 0 vdd vdd rst_n       sky130_fd_sc_hd__inv_2
Xinv_start  start_b  0 0 vdd vdd test_start  sky130_fd_sc_hd__inv_2

.control
save v(vdd) v(start_b) v(xdut.test_en) v(xdut.dout) v(test_pass)
save v(outp) v(outn) v(xdut.xanalog.refp) v(xdut.xanalog.refn)
* The step is capped at 500 ps. At 250 ps every margin came out within
* 0.02 mV of it at tt, in 1.2 times the time, and at 50 ps within 0.01 mV
* of the 250 ps run at ss_cold.
tran 50p 880n 0 500p
meas tran supply_volts avg v(vdd) from=10n to=880n
let half = supply_volts / 2
meas tran start_at when v(start_b) = half fall=1
meas tran test_en_at when v(xdut.test_en) = half rise=1

* Reads: dout just after the falling clock edge of the read cycles. The
* overdrive is the comparator's input, (outp - outn) - (refp - refn), 0.4 ns
* before the rising edge that takes the decision (test_en rises 0.6 ns after
* its edge), signed by the right read.
let period = 20n
let sign_margin = 1
let threshold_margin = 1
let reference_least = 1
foreach cycle 4 5 6 7 12 13 14 15 20 21 22 23 28 29 30 31
  let read_at = test_en_at + $cycle * period + 9.5n
  let edge_at = test_en_at + $cycle * period - 1n
  meas tran dout_at find v(xdut.dout) at=$&read_at
  meas tran outp_at find v(outp) at=$&edge_at
  meas tran outn_at find v(outn) at=$&edge_at
  meas tran refp_at find v(xdut.xanalog.refp) at=$&edge_at
  meas tran refn_at find v(xdut.xanalog.refn) at=$&edge_at
  let input_at = outp_at - outn_at - refp_at + refn_at
  let bit = dout_at gt half
  let positive = ($cycle lt 8) or (($cycle ge 16) and ($cycle lt 24))
  let overdrive = positive ? input_at : -input_at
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

* pass is test_pass 40 cycles after test_start
let pass_at = start_at + 40 * period
meas tran pass_level find v(test_pass) at=$&pass_at
let pass = pass_level gt half
let test_en_ns = test_en_at * 1e9
echo "test_en_ns = $&test_en_ns"
echo "sign_margin_mv = $&sign_margin_mv"
echo "threshold_margin_mv = $&threshold_margin_mv"
echo "reference_least_mv = $&reference_least_mv"
echo "pass = $&pass"
.endc
.end
