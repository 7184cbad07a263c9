* loadq_tracking.sp    load Q across the swing with and without tracking

* ==========================================================================
* Schematic leaves and the two cores
* ==========================================================================

* The leaves are included here, and each core has a name of its own,
* because signoff puts the extracted rx_core in place of any rx_core.
.include $ROOT/build/xschem/rx_pair.spice
.include $ROOT/build/xschem/rx_load.spice
.include $ROOT/build/xschem/rx_cmfb.spice
.include $ROOT/build/xschem/rx_bias.spice
.include $ROOT/tb/rx_load_no_tracking.spice

.subckt loadq_core_tracking gp gn outp outn vcm_ref cm_amp cm_ctl ib_pair ib_loadp ib_loadn
+ ib_cmfb vdd vss
Xpair  gp gn outn outp ib_pair vss                   rx_pair
Xloadp outp cm_ctl ib_loadp vdd vss                  rx_load
Xloadn outn cm_ctl ib_loadn vdd vss                  rx_load
Xcmfb  outp outn vcm_ref cm_amp ib_cmfb vdd vss      rx_cmfb

* Estimated wire loads of the schematic core
Cwire_outp   outp   vss  12f
Cwire_outn   outn   vss  12f
Cwire_gp     gp     vss   5f
Cwire_gn     gn     vss   5f
Cwire_cmamp  cm_amp vss   5f
Cwire_cmctl  cm_ctl vss  10f
.ends loadq_core_tracking

* Same core with the loads' tracking branch removed. J1, M2's gate bias and
* the common-mode loop are kept, so the loop holds the output common mode
* with nearly the same J1, and M1 carries the current that the injector
* supplied. gm1, and with it L, is not retuned.
.subckt loadq_core_plain gp gn outp outn vcm_ref cm_amp cm_ctl ib_pair ib_loadp ib_loadn
+ ib_cmfb vdd vss
Xpair  gp gn outn outp ib_pair vss                   rx_pair
Xloadp outp cm_ctl ib_loadp vdd vss                  rx_load_no_tracking
Xloadn outn cm_ctl ib_loadn vdd vss                  rx_load_no_tracking
Xcmfb  outp outn vcm_ref cm_amp ib_cmfb vdd vss      rx_cmfb

Cwire_outp   outp   vss  12f
Cwire_outn   outn   vss  12f
Cwire_gp     gp     vss   5f
Cwire_gn     gn     vss   5f
Cwire_cmamp  cm_amp vss   5f
Cwire_cmctl  cm_ctl vss  10f
.ends loadq_core_plain

* ==========================================================================
* Both cores, common-mode loops closed, each with its own bias
* ==========================================================================
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}

Iref_tracking   vdd  iref_tracking  50u
Xbias_tracking  iref_tracking ib_pair_tracking ib_loadp_tracking ib_loadn_tracking
+               ib_cmfb_tracking ib_test_tracking vdd 0                 rx_bias
Xcore_tracking  gp_tracking gn_tracking outp_tracking outn_tracking vcm_ref
+               cm_tracking cm_tracking ib_pair_tracking ib_loadp_tracking
+               ib_loadn_tracking ib_cmfb_tracking vdd 0                loadq_core_tracking

Iref_plain      vdd  iref_plain  50u
Xbias_plain     iref_plain ib_pair_plain ib_loadp_plain ib_loadn_plain
+               ib_cmfb_plain ib_test_plain vdd 0                       rx_bias
Xcore_plain     gp_plain gn_plain outp_plain outn_plain vcm_ref
+               cm_plain cm_plain ib_pair_plain ib_loadp_plain
+               ib_loadn_plain ib_cmfb_plain vdd 0                      loadq_core_plain

* 50 ohm differential drive about the common mode
Vsrcp_tracking  srcp_tracking  0  dc {vcm}
Vsrcn_tracking  srcn_tracking  0  dc {vcm}
Rsrcp_tracking  srcp_tracking  gp_tracking  50
Rsrcn_tracking  srcn_tracking  gn_tracking  50
Vsrcp_plain     srcp_plain     0  dc {vcm}
Vsrcn_plain     srcn_plain     0  dc {vcm}
Rsrcp_plain     srcp_plain     gp_plain     50
Rsrcn_plain     srcn_plain     gn_plain     50

* AC test currents into the outputs, zero at DC
Itestp_tracking  0  outp_tracking  dc 0 ac 1
Itestn_tracking  0  outn_tracking  dc 0 ac 0
Itestp_plain     0  outp_plain     dc 0 ac 1
Itestn_plain     0  outn_plain     dc 0 ac 0

.control
* vcm_ref's level, kept in a variable since each analysis opens a new plot
let vcm_level = @vref[dc]
set vcm_level = "$&vcm_level"
save v(outp_tracking) v(outn_tracking) v(outp_plain) v(outn_plain)
save v(xcore_tracking.xloadp.ai) v(xcore_tracking.xloadn.ai)
save v(xcore_plain.xloadp.ai) v(xcore_plain.xloadn.ai)
echo "note: figures from the schematic leaves"

* One row per AC run with both ends of R_D, into loadq.txt with the tracking
* branch and loadq_plain.txt without it, for measure/loadq.py. The first
* writes start the files with their headers, the rest append.
set wr_singlescale
set wr_vecnames
unset appendwrite

* The two cores share only ideal supplies, which are AC ground, so one AC
* run takes the Q of both. The nine input steps are those of loadq.
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let half_volts = $input_mv * 1e-3 / 2
  let volts_p = $vcm_level + half_volts
  let volts_n = $vcm_level - half_volts
  alter vsrcp_tracking dc = $&volts_p
  alter vsrcn_tracking dc = $&volts_n
  alter vsrcp_plain dc = $&volts_p
  alter vsrcn_plain dc = $&volts_n
  op
  let output_mv = (v(outp_tracking) - v(outn_tracking)) * 1e3
  let cm_error_mv = ((v(outp_tracking) + v(outn_tracking)) / 2 - $vcm_level) * 1e3
  let output_plain_mv = (v(outp_plain) - v(outn_plain)) * 1e3
  let cm_error_plain_mv = ((v(outp_plain) + v(outn_plain)) / 2 - $vcm_level) * 1e3
  set output_mv = "$&output_mv"
  set cm_error_mv = "$&cm_error_mv"
  set output_plain_mv = "$&output_plain_mv"
  set cm_error_plain_mv = "$&cm_error_plain_mv"
  echo "step $input_mv mV in: with tracking $output_mv mV out, common mode $cm_error_mv mV off vcm_ref"
  echo "  without tracking $output_plain_mv mV out, common mode $cm_error_plain_mv mV off vcm_ref"

  * Test current into outp, then into outn, each read at its own load
  foreach side 1 -1
    if $side gt 0
      alter @itestp_tracking[acmag] = 1
      alter @itestn_tracking[acmag] = 0
      alter @itestp_plain[acmag] = 1
      alter @itestn_plain[acmag] = 0
      ac lin 1 900e6 900e6
      let out = v(outp_tracking)
      let ai = v(xcore_tracking.xloadp.ai)
      let out_plain = v(outp_plain)
      let ai_plain = v(xcore_plain.xloadp.ai)
    else
      alter @itestp_tracking[acmag] = 0
      alter @itestn_tracking[acmag] = 1
      alter @itestp_plain[acmag] = 0
      alter @itestn_plain[acmag] = 1
      ac lin 1 900e6 900e6
      let out = v(outn_tracking)
      let ai = v(xcore_tracking.xloadn.ai)
      let out_plain = v(outn_plain)
      let ai_plain = v(xcore_plain.xloadn.ai)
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

    let output_mv = $output_plain_mv
    let cm_error_mv = $cm_error_plain_mv
    let re_out = real(out_plain)
    let im_out = imag(out_plain)
    let re_ai = real(ai_plain)
    let im_ai = imag(ai_plain)
    wrdata loadq_plain.txt input_mv side output_mv cm_error_mv re_out im_out re_ai im_ai
    set appendwrite
    unset wr_vecnames
  end
end
.endc
.end
