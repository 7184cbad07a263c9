* loadq.sp    load inductor Q at 900 MHz across the output swing

* ==========================================================================
* Core under test, common-mode loop closed
* ==========================================================================
.include $ROOT/spice/rx_core.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xbias    iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd 0         rx_bias
Xcore    gp gn outp outn vcm_ref cm cm ib_pair ib_loadp ib_loadn ib_cmfb
+        vdd 0                                                         rx_core

* 50 ohm differential drive about the common mode
Vsrcp    srcp  0   dc {vcm}
Vsrcn    srcn  0   dc {vcm}
Rsrcp    srcp  gp  50
Rsrcn    srcn  gn  50

* AC test currents into the outputs, zero at DC
Itestp   0  outp  dc 0 ac 1
Itestn   0  outn  dc 0 ac 0

.control
* vcm_ref's level, kept in a variable since each analysis opens a new plot
let vcm_level = @vref[dc]
set vcm_level = "$&vcm_level"
save v(outp) v(outn) v(xcore.xloadp.ai) v(xcore.xloadn.ai)

* Nine input steps of 25 mV span -100 to +100 mV differential. The ends are
* the DC holds of the eye bench, the largest DC input of any bench and twice
* the self-test step, and they move each side current by about 210 uA from
* its 450 uA at tt. The extremes are kept in variables, since each analysis
* opens a new plot.
set q_min = 1e9
set q_max = -1e9
set cm_failed = 0
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let half_volts = $input_mv * 1e-3 / 2
  let volts_p = $vcm_level + half_volts
  let volts_n = $vcm_level - half_volts
  alter vsrcp dc = $&volts_p
  alter vsrcn dc = $&volts_n
  op
  let output_mv = (v(outp) - v(outn)) * 1e3
  set output_mv = "$&output_mv"

  * A point that gmin stepping left on a second solution shows as an output
  * common mode away from vcm_ref, and its Q would be wrong
  let cm_error_mv = ((v(outp) + v(outn)) / 2 - $vcm_level) * 1e3
  set cm_error_mv = "$&cm_error_mv"
  if abs(cm_error_mv) gt 20
    set cm_failed = 1
  end

  * Test current into outp, then into outn
  alter @itestp[acmag] = 1
  alter @itestn[acmag] = 0
  ac lin 1 900e6 900e6
  let quality_p = imag(v(xcore.xloadp.ai)) / real(v(xcore.xloadp.ai))
  set quality_p = "$&quality_p"
  alter @itestp[acmag] = 0
  alter @itestn[acmag] = 1
  ac lin 1 900e6 900e6
  let quality_n = imag(v(xcore.xloadn.ai)) / real(v(xcore.xloadn.ai))
  set quality_n = "$&quality_n"
  echo "step $input_mv mV in: $output_mv mV out, common mode $cm_error_mv mV off vcm_ref, Q $quality_p (outp), $quality_n (outn)"

  foreach quality $quality_p $quality_n
    if $quality lt $q_min
      set q_min = $quality
    end
    if $quality gt $q_max
      set q_max = $quality
    end
  end
end
if $cm_failed
  echo "note: no Q printed, the output common mode lies more than 20 mV off vcm_ref on the swing"
else
  echo "q_min = $q_min"
  echo "q_max = $q_max"

  * A spread means nothing once Q is negative anywhere on the swing
  if $q_min gt 0
    let q_spread = $q_max / $q_min
    echo "q_spread = $&q_spread"
  else
    echo "note: q_spread not printed, the load is active (Q $q_min)"
  end
end
.endc
.end
