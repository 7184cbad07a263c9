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

Vdd      vdd     0  {vdd}
Vref     vcm_ref 0  1.0
Iref     vdd     iref  50u
Xbias    iref ib_pair ib_loadp ib_loadn ib_cmfb ib_test vdd 0         rx_bias
Xpair    gp gn outn outp ib_pair 0                                     rx_pair
Xloadp   outp cm ib_loadp vdd 0                                        rx_load
Xloadn   outn cm ib_loadn vdd 0                                        rx_load
Xcmfb    outp outn vcm_ref cm ib_cmfb vdd 0                            rx_cmfb

* 50 ohm differential drive about the common mode
Vsrcp    srcp  0   dc 1.0
Vsrcn    srcn  0   dc 1.0
Rsrcp    srcp  gp  50
Rsrcn    srcn  gn  50

.control
define margin_mv(vds, vdsat) (abs(vds) - abs(vdsat)) * 1e3
define least(a, b) (a + b - abs(a - b)) / 2
define most(a, b) (a + b + abs(a - b)) / 2

* Least margins and the range of ai are kept in variables, since each
* operating point opens a new plot.
set m1_least = 1e9
set m2_least = 1e9
set j1_least = 1e9
set mc_least = 1e9
set mi_least = 1e9
set tail_least = 1e9
set ai_lowest = 1e9
set ai_highest = -1e9

* Nine input steps, as in loadq
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let half_volts = $input_mv * 1e-3 / 2
  let volts_p = 1.0 + half_volts
  let volts_n = 1.0 - half_volts
  alter vsrcp dc = $&volts_p
  alter vsrcn dc = $&volts_n
  op

  * Pair and tail, where xm2 drives outp and xm1 drives outn
  let current_p = @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let current_n = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let tail = margin_mv(@m.xpair.xm3.msky130_fd_pr__nfet_01v8[vds], @m.xpair.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  echo "step $input_mv mV in: side currents $&current_p uA (outp), $&current_n uA (outn), tail margin $&tail mV"
  let tail_least = least(tail, $tail_least)
  set tail_least = "$&tail_least"

  * Each load
  foreach side p n
    let m1 = margin_mv(@m.xload{$side}.xm1.msky130_fd_pr__pfet_01v8[vds], @m.xload{$side}.xm1.msky130_fd_pr__pfet_01v8[vdsat])
    let m2 = margin_mv(@m.xload{$side}.xm2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xload{$side}.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let j1 = margin_mv(@m.xload{$side}.xj1.msky130_fd_pr__nfet_01v8[vds], @m.xload{$side}.xj1.msky130_fd_pr__nfet_01v8[vdsat])
    let mc = margin_mv(@m.xload{$side}.xmc.msky130_fd_pr__pfet_01v8[vds], @m.xload{$side}.xmc.msky130_fd_pr__pfet_01v8[vdsat])
    let mi = margin_mv(@m.xload{$side}.xmi.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xload{$side}.xmi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ai = v(xload{$side}.ai)
    echo "  load $side: ai $&ai V, margins M1 $&m1, M2 $&m2, J1 $&j1, MC $&mc, MI $&mi mV"

    let m1_least = least(m1, $m1_least)
    let m2_least = least(m2, $m2_least)
    let j1_least = least(j1, $j1_least)
    let mc_least = least(mc, $mc_least)
    let mi_least = least(mi, $mi_least)
    let ai_lowest = least(ai, $ai_lowest)
    let ai_highest = most(ai, $ai_highest)
    set m1_least = "$&m1_least"
    set m2_least = "$&m2_least"
    set j1_least = "$&j1_least"
    set mc_least = "$&mc_least"
    set mi_least = "$&mi_least"
    set ai_lowest = "$&ai_lowest"
    set ai_highest = "$&ai_highest"
  end
end

echo "note: figures from the schematic leaves"
echo "m1_margin_mv = $m1_least"
echo "m2_margin_mv = $m2_least"
echo "j1_margin_mv = $j1_least"
echo "mc_margin_mv = $mc_least"
echo "mi_margin_mv = $mi_least"
echo "tail_margin_mv = $tail_least"
echo "ai_min_v = $ai_lowest"
echo "ai_max_v = $ai_highest"
.endc
.end
