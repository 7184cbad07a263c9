* core_gain.sp    differential gain of the extracted core

* ==========================================================================
* Core under test, bench bias and the CMFB loop closed
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd      0    {vdd}
Vref     vcm_ref  0    {vcm}
Ipair    vdd      ib_pair   50u
Iloadp   vdd      ib_loadp  50u
Iloadn   vdd      ib_loadn  50u
Icmfb    vdd      ib_cmfb   50u
Xcore    gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+        vdd 0                                                          rx_core

* 50 ohm differential source at the reference common mode
Vsrcp    srcp  0  dc {vcm} ac 0.5
Vsrcn    srcn  0  dc {vcm} ac 0.5 180
Rsrcp    srcp  gp  50
Rsrcn    srcn  gn  50

* Next-stage load
Coutp    outp  0  200f
Coutn    outn  0  200f

.control
save v(gp) v(gn) v(outp) v(outn)
ac dec 20 1e5 1e9
let gain = (v(outp) - v(outn)) / (v(gp) - v(gn))
let gain_dbv = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac gain_lf find gain_dbv at=1e6
meas ac phase_lf find phase_deg at=1e6

* The gain is printed only for a non-inverting core
if abs(phase_lf) lt 20
  echo "core_gain_db = $&gain_lf"
else
  echo "note: gain not printed, phase at 1 MHz is $&phase_lf deg"
end
.endc
.end
