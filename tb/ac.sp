* ac.sp    differential gain and bandwidth from the pins

* ==========================================================================
* Stage under test
* ==========================================================================
.include $ROOT/tb/stage_idle.spice

* 50 ohm differential source at the input common mode
Vsrcp    srcp  0  dc {vcm_in} ac 0.5
Vsrcn    srcn  0  dc {vcm_in} ac 0.5 180
Rsrcp    srcp  inp  50
Rsrcn    srcn  inn  50

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
ac dec 40 1e6 20e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_dbv = db(gain)
let phase_deg = cph(gain) * 180 / pi
wrdata ac_response.txt gain_dbv phase_deg
meas ac gain_lf find gain_dbv at=1e6
meas ac phase_lf find phase_deg at=1e6
let drop = gain_dbv - gain_lf + 3
meas ac bw when drop=0 fall=1
let bw_mhz = bw / 1e6

* The gain is printed only for a non-inverting stage
if abs(phase_lf) lt 20
  echo "gain_db = $&gain_lf"
  let pass = (gain_lf ge 6) & (bw_mhz ge 900)
else
  echo "note: gain not printed, phase at 1 MHz is $&phase_lf deg"
  let pass = 0
end
echo "bw_mhz = $&bw_mhz"
echo "phase_deg = $&phase_lf"
echo "pass = $&pass"
.endc
.end
