* headroom.sp    saturation margins of the core's devices across the swing

* ==========================================================================
* Schematic leaves, wired as in rx_core
* ==========================================================================

* The leaves are included here, not rx_core, because the extracted core
* is flat and its devices carry no schematic names for @m reads.
.include $ROOT/build/xschem/rx_pair.spice
.include $ROOT/build/xschem/rx_load.spice
.include $ROOT/build/xschem/rx_cmfb.spice
.include $ROOT/build/xschem/rx_bias.spice
.include $ROOT/build/xschem/rx_testgate.spice
.include $ROOT/tb/common_mode.spice

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  {vcm}
Iref     vdd     iref  50u
Xbias    iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd 0         rx_bias
Xpair    gp gn outn outp ib_pair 0                                     rx_pair
Xloadp   outp cm ib_loadp vdd 0                                        rx_load
Xloadn   outn cm ib_loadn vdd 0                                        rx_load
Xcmfb    outp outn vcm_ref cm ib_cmfb vdd 0                            rx_cmfb

* 50 ohm differential drive about the common mode
Vsrcp    srcp  0   dc {vcm}
Vsrcn    srcn  0   dc {vcm}
Rsrcp    srcp  gp  50
Rsrcn    srcn  gn  50

* A second test gate held in test mode, for its step amplifier. Its steps
* drive only their own gate capacitance, so the pair above is undisturbed.
Xgate    vcm_ref vcm_ref stepp stepn refp refn vcm_ref vdd vdd 0 ib_test vdd 0
+                                                                     rx_testgate
Cstepp   stepp 0  200f
Cstepn   stepn 0  200f

.control
* vcm_ref's level, kept in a variable since each analysis opens a new plot
let vcm_level = @vref[dc]
set vcm_level = "$&vcm_level"
define margin_mv(vds, vdsat) (abs(vds) - abs(vdsat)) * 1e3
define least(a, b) (a + b - abs(a - b)) / 2
define most(a, b) (a + b + abs(a - b)) / 2

* Every device that carries signal or sits with its gate at vcm_ref. Each
* one's least margin over the swing is kept in a vector of the constants
* plot, since each operating point opens a new plot.
set names = ( loadp_m1 loadp_m2 loadp_j1 loadp_mb loadp_ms loadp_mg loadp_mc loadp_jr loadp_md loadp_mn loadp_mp loadp_mi loadn_m1 loadn_m2 loadn_j1 loadn_mb loadn_ms loadn_mg loadn_mc loadn_jr loadn_md loadn_mn loadn_mp loadn_mi pair_m1 pair_m2 pair_m3 cmfb_m1 cmfb_m2 cmfb_m3 cmfb_m4 cmfb_m5 step_m40 step_m46 step_m41 step_m42 )
set paths = ( xloadp.xm1.msky130_fd_pr__pfet_01v8 xloadp.xm2.msky130_fd_pr__pfet_01v8_lvt xloadp.xj1.msky130_fd_pr__nfet_01v8 xloadp.xmb.msky130_fd_pr__nfet_01v8_lvt xloadp.xms.msky130_fd_pr__nfet_01v8_lvt xloadp.xmg.msky130_fd_pr__pfet_01v8_hvt xloadp.xmc.msky130_fd_pr__pfet_01v8 xloadp.xjr.msky130_fd_pr__nfet_01v8_lvt xloadp.xmd.msky130_fd_pr__nfet_01v8 xloadp.xmn.msky130_fd_pr__nfet_01v8 xloadp.xmp.msky130_fd_pr__pfet_01v8 xloadp.xmi.msky130_fd_pr__pfet_01v8 xloadn.xm1.msky130_fd_pr__pfet_01v8 xloadn.xm2.msky130_fd_pr__pfet_01v8_lvt xloadn.xj1.msky130_fd_pr__nfet_01v8 xloadn.xmb.msky130_fd_pr__nfet_01v8_lvt xloadn.xms.msky130_fd_pr__nfet_01v8_lvt xloadn.xmg.msky130_fd_pr__pfet_01v8_hvt xloadn.xmc.msky130_fd_pr__pfet_01v8 xloadn.xjr.msky130_fd_pr__nfet_01v8_lvt xloadn.xmd.msky130_fd_pr__nfet_01v8 xloadn.xmn.msky130_fd_pr__nfet_01v8 xloadn.xmp.msky130_fd_pr__pfet_01v8 xloadn.xmi.msky130_fd_pr__pfet_01v8 xpair.xm1.msky130_fd_pr__nfet_01v8_lvt xpair.xm2.msky130_fd_pr__nfet_01v8_lvt xpair.xm3.msky130_fd_pr__nfet_01v8 xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt xcmfb.xm5.msky130_fd_pr__nfet_01v8 xgate.xm40.msky130_fd_pr__nfet_01v8 xgate.xm46.msky130_fd_pr__nfet_01v8 xgate.xm41.msky130_fd_pr__nfet_01v8_lvt xgate.xm42.msky130_fd_pr__nfet_01v8_lvt )
setplot const
let margins = vector(36) * 0 + 1e9
set ai_lowest = 1e9
set ai_highest = -1e9

* Nine input steps, as in loadq
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let half_volts = $input_mv * 1e-3 / 2
  let volts_p = $vcm_level + half_volts
  let volts_n = $vcm_level - half_volts
  alter vsrcp dc = $&volts_p
  alter vsrcn dc = $&volts_n
  op

  let index = 0
  foreach path $paths
    let margin = margin_mv(@m.{$path}[vds], @m.{$path}[vdsat])
    let const.margins[index] = least(margin, const.margins[index])
    let index = index + 1
  end

  foreach side p n
    let ai = v(xload{$side}.ai)
    let ai_lowest = least(ai, $ai_lowest)
    let ai_highest = most(ai, $ai_highest)
    set ai_lowest = "$&ai_lowest"
    set ai_highest = "$&ai_highest"
  end
  let current_p = @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let current_n = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  echo "step $input_mv mV in: side currents $&current_p uA (outp), $&current_n uA (outn)"

  * Gyrator current and the CMFB's steering voltage at the middle of the swing
  if $input_mv eq 0
    let m2_ua = abs(@m.xloadp.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
    let j1_ua = abs(@m.xloadp.xj1.msky130_fd_pr__nfet_01v8[id]) * 1e6
    let cm_ctl = v(cm)
    set m2_ua = "$&m2_ua"
    set j1_ua = "$&j1_ua"
    set cm_ctl = "$&cm_ctl"
  end
end

* Each device's least margin, then the figures of the rows
setplot const
let index = 0
let least_all = 1e9
foreach name $names
  let margin = margins[index]
  echo "  $name $&margin mV"
  let least_all = least(least_all, margin)
  let index = index + 1
end

* Both sides of a load device, as one figure each
let m1 = least(margins[0], margins[12])
let m2 = least(margins[1], margins[13])
let j1 = least(margins[2], margins[14])
let mc = least(margins[6], margins[18])
let mi = least(margins[11], margins[23])
let tail = margins[26]

echo "note: figures from the schematic leaves"
echo "least_margin_mv = $&least_all"
echo "m1_margin_mv = $&m1"
echo "m2_margin_mv = $&m2"
echo "j1_margin_mv = $&j1"
echo "mc_margin_mv = $&mc"
echo "mi_margin_mv = $&mi"
echo "tail_margin_mv = $&tail"
echo "ai_min_v = $ai_lowest"
echo "ai_max_v = $ai_highest"
echo "m2_current_ua = $m2_ua"
echo "j1_current_ua = $j1_ua"
echo "cm_ctl_v = $cm_ctl"
.endc
.end
