* cmp_offset.sp    comparator offset, memory and threshold from input ramps

* ==========================================================================
* Comparator under test
* ==========================================================================
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Vten     test_en 0  {vdd}
Xcmp     inp inn refp refn clk dout test_en vdd 0                          rx_strongarm

* The input difference ramps up and down over +/- 24 mV, 6 sigma of a 4 mV
* offset, then up over 24 mV either side of the threshold trip, by 1 mV a
* clock. That trip sits near V_T + 7 mV at every corner, so its ramp runs
* from 63 to 111 mV. The references sit at vcm_ref, then at +/- V_T / 2
* from 1.92 us.
Vramp    ramp    0  pwl(0 -24m  960n 24m  1920n -24m  1920.1n 63m  2880n 111m)
Vthr     vt      0  pwl(0 0  1920n 0  1920.1n 80m)
Bp       inp     0  v = v(vcm_ref) + v(ramp) / 2
Bn       inn     0  v = v(vcm_ref) - v(ramp) / 2
Brp      refp    0  v = v(vcm_ref) + v(vt) / 2
Brn      refn    0  v = v(vcm_ref) - v(vt) / 2

* 50 MHz, rising at 10 ns + k 20 ns, through a kit inverter
Vclk_b   clk_b   0  pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Xinv_clk clk_b   0 0 vdd vdd clk                                           sky130_fd_sc_hd__inv_2

.control
save v(dout) v(vdd) v(ramp)
tran 100p 2880n 0 100p
meas tran supply_volts avg v(vdd) from=0 to=2880n
let half = supply_volts / 2

* Each trip is the ramp at the rising clk edge before dout changed, less
* half a step
let period = 20n
meas tran up_at when v(dout) = half rise=1 from=15n to=960n
meas tran down_at when v(dout) = half fall=1 from=970n to=1920n
meas tran thr_at when v(dout) = half rise=1 from=1930n to=2880n
let up_edge = 10n + floor((up_at - 10n) / period) * period
let down_edge = 10n + floor((down_at - 10n) / period) * period
let thr_edge = 10n + floor((thr_at - 10n) / period) * period
meas tran up_trip find v(ramp) at=$&up_edge
meas tran down_trip find v(ramp) at=$&down_edge
meas tran thr_trip find v(ramp) at=$&thr_edge

let offset_mv = (up_trip + down_trip) / 2 * 1e3
let hysteresis_mv = (up_trip - down_trip - 1m) * 1e3
let threshold_error_mv = (thr_trip - 0.5m - 80m) * 1e3 - offset_mv
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "threshold_error_mv = $&threshold_error_mv"
.endc
.end
