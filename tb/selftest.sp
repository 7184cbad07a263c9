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

* 50 MHz, clk rising at 10 ns + k 20 ns; reset released at 100 ns, and
* test_start rising at 155 ns, clear of every clock edge
Vclk_b    clk_b    0  pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Vrst_b    rst_b    0  pwl(0 {vdd}  100n {vdd}  100.1n 0)
Vstart_b  start_b  0  pwl(0 {vdd}  155n {vdd}  155.1n 0)
Xinv_clk    clk_b    0 0 vdd vdd clk         sky130_fd_sc_hd__inv_2
Xinv_rst    rst_b    0 0 vdd vdd rst_n       sky130_fd_sc_hd__inv_2
Xinv_start  start_b  0 0 vdd vdd test_start  sky130_fd_sc_hd__inv_2

.control
save v(vdd) v(start_b) v(xdut.test_en) v(xdut.dout) v(test_pass)
tran 50p 760n 0 50p
meas tran supply_volts avg v(vdd) from=100n to=700n
let half = supply_volts / 2
meas tran start_at when v(start_b) = half fall=1
meas tran test_en_at when v(xdut.test_en) = half rise=1

* Reads: dout just before the falling clock edge of cycles 4-7 and 12-15
let period = 20n
foreach cycle 4 5 6 7 12 13 14 15
  let read_at = test_en_at + $cycle * period + 9.5n
  meas tran dout_at find v(xdut.dout) at=$&read_at
  let bit = dout_at gt half
  echo "read_$cycle = $&bit"
end

* pass is test_pass 30 cycles after test_start
let pass_at = start_at + 30 * period
meas tran pass_level find v(test_pass) at=$&pass_at
let pass = pass_level gt half
let test_en_ns = test_en_at * 1e9
echo "test_en_ns = $&test_en_ns"
echo "pass = $&pass"
.endc
.end
