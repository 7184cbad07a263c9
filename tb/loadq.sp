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

* One row per AC run into loadq.txt, with both ends of R_D, since
* measure/loadq.py takes Q from v(ai) over the current that R_D carries into
* ai. The first write starts the file with its header, the rest append.
set wr_singlescale
set wr_vecnames
unset appendwrite

* Nine input steps of 25 mV span -100 to +100 mV differential. The ends are
* the DC holds of the eye bench, the largest DC input of any bench and twice
* the self-test step, and they move each side current by about 210 uA from
* its 450 uA at tt.
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let half_volts = $input_mv * 1e-3 / 2
  let volts_p = $vcm_level + half_volts
  let volts_n = $vcm_level - half_volts
  alter vsrcp dc = $&volts_p
  alter vsrcn dc = $&volts_n
  op
  let output_mv = (v(outp) - v(outn)) * 1e3
  let cm_error_mv = ((v(outp) + v(outn)) / 2 - $vcm_level) * 1e3
  set output_mv = "$&output_mv"
  set cm_error_mv = "$&cm_error_mv"
  echo "step $input_mv mV in: $output_mv mV out, common mode $cm_error_mv mV off vcm_ref"

  * Test current into outp, then into outn, each read at its own load
  foreach side 1 -1
    if $side gt 0
      alter @itestp[acmag] = 1
      alter @itestn[acmag] = 0
      ac lin 1 900e6 900e6
      let out = v(outp)
      let ai = v(xcore.xloadp.ai)
    else
      alter @itestp[acmag] = 0
      alter @itestn[acmag] = 1
      ac lin 1 900e6 900e6
      let out = v(outn)
      let ai = v(xcore.xloadn.ai)
    end
    let input_mv = $input_mv
    let side = $side
    let output_mv = $output_mv
    let cm_error_mv = $cm_error_mv
    let re_out = real(out)
    let im_out = imag(out)
    let re_ai = real(ai)
    let im_ai = imag(ai)
    wrdata loadq.txt input_mv side output_mv cm_error_mv re_out im_out re_ai im_ai
    set appendwrite
    unset wr_vecnames
  end
end
.endc
.end
