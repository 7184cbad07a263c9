# ==========================================================================
# rx_core.tcl    Magic layout of the receive gain core
# ==========================================================================

# --------------------------------------------------------------------------
# Sizes in um, named as in the schematics (W is the sum of all fingers)
# --------------------------------------------------------------------------

# rx_pair
set size(pair.M1)   {W 60    L 0.15    nf 6}
set size(pair.M2)   {W 60    L 0.15    nf 6}
set size(pair.R1)   {W 5.73  L 2.15}
set size(pair.R2)   {W 5.73  L 2.15}
set size(pair.M3)   {W 216   L 0.35    nf 24}
set size(pair.M4)   {W 12    L 0.35    nf 2}

# rx_load
set size(load.RD)   {W 2.85  L 4.635}
set size(load.M1)   {W 48    L 0.18    nf 4}
set size(load.M2)   {W 32    L 0.35    nf 4}
set size(load.J1)   {W 6     L 1       nf 1}
set size(load.MB)   {W 8     L 1       nf 2}
set size(load.MS)   {W 8     L 1       nf 2}
set size(load.MG)   {W 10    L 0.18    nf 2}
set size(load.MGC)  {W 10    L 5       nf 2}
set size(load.MC)   {W 12    L 0.18    nf 1}
set size(load.MCG)  {W 4     L 1       nf 1}
set size(load.JR)   {W 2     L 1       nf 1}
set size(load.MD)   {W 2     L 0.15    nf 1}
set size(load.MN)   {W 1.5   L 0.15    nf 1}
set size(load.MP)   {W 16    L 0.15    nf 2}
set size(load.MI)   {W 32    L 0.15    nf 4}

# rx_cmfb
set size(cmfb.RS)   {W 0.35  L 20.515}
set size(cmfb.M1)   {W 8     L 1       nf 2}
set size(cmfb.M2)   {W 8     L 1       nf 2}
set size(cmfb.M3)   {W 4     L 1       nf 1}
set size(cmfb.M4)   {W 4     L 1       nf 1}
set size(cmfb.M5)   {W 12    L 0.5     nf 3}
set size(cmfb.M6)   {W 12    L 0.5     nf 3}
set size(cmfb.CC)   {W 18    L 14.2}

# --------------------------------------------------------------------------
# Primitives from lib.tcl
# --------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Sizes of one schematic by device name, as tier takes them
proc block_sizes {block} {
    global size
    set sizes {}
    foreach key [array names size $block.*] {
        dict set sizes [string range $key [string length $block.] end] $size($key)
    }
    return $sizes
}

# --------------------------------------------------------------------------
# rx_pair: ABBA row in a guard ring, degeneration below, tail at the bottom
# --------------------------------------------------------------------------

proc draw_pair {} {
    global size dev xout ydrop yvss
    set yrow 32.0

    # The degeneration's upper row hangs from under the ring, and the tail
    # and the vss rail move down by whatever a longer resistor adds
    set head [expr {[dict get $size(pair.R1) L] / 2.0 + 1.0}]
    set yupper [expr {23.475 - $head}]
    set ylower [expr {$yupper - 2.0 * $head - 2.85}]
    set ydrop [expr {$ylower - $head - 12.325}]
    set yvss [expr {-0.8 + $ydrop}]
    set half [dict create W [expr {[dict get $size(pair.M1) W] / 2.0}] \
                          L [dict get $size(pair.M1) L] \
                          nf [expr {[dict get $size(pair.M1) nf] / 2}]]
    set dummy [dict create W [expr {2 * [dict get $half W] / [dict get $half nf]}] \
                           L [dict get $half L] nf 2]

    # Row: dummy, A, B, B, A, dummy
    foreach {name dx side} {DL -6.5 1  A1 -3.9 1  B1 -1.3 1  B2 1.3 -1  A2 3.9 -1  DR 6.5 -1} {
        set sz [expr {[string match D* $name] ? $dummy : $half}]
        mos pair.$name nfet_01v8_lvt $sz $dx $yrow $side 1 1
    }

    # Dummies: one m1 sheet over every terminal, out to the ring
    foreach name {DL DR} {
        set d $dev(pair.$name)
        set reach [expr {[dict get $d gate] + [dict get $d w] / 2.0 + 0.115}]
        set xa [expr {[col pair.$name [dict get $d nf]] + [dict get $d side] * 0.115}]
        set xb [expr {[dict get $d x] < 0 ? -8.6 : 8.6}]
        rect m1 $xa [expr {$yrow - $reach}] $xb [expr {$yrow + $reach}]
    }

    # Gates: bars on both sides, stubs up to the gp and gn lines
    set lines {A 38.2 B 39.0}
    foreach name {A1 B1 B2 A2} {
        set ytop [lindex [gate_bar pair.$name top] 1]
        gate_bar pair.$name bottom $ytop
        set yline [dict get $lines [string index $name 0]]
        vwire m1 [dict get $dev(pair.$name) x] $ytop $yline 0.26
        via via1 [dict get $dev(pair.$name) x] $yline
    }
    hwire m2 38.2 -3.9 3.9
    hwire m2 39.0 -3.9 3.9

    # Drains and sources on m2 lines across the row
    set rows {A,0 30.0  A,1 34.0  B,0 29.0  B,1 35.0}
    foreach name {A1 B1 B2 A2} {
        for {set k 0} {$k <= 3} {incr k} {
            via via1 [col pair.$name $k] [dict get $rows [string index $name 0],[expr {$k % 2}]]
        }
    }
    set xrow [expr {abs([col pair.A1 0]) + 0.05}]
    foreach y {29.0 30.0 34.0 35.0} {
        hwire m2 $y -$xrow $xrow
    }

    # Drains out to the loads, meeting at one height
    hwire m2 34.5 -5.4 -$xout
    vwire m2 -5.4 34.5 35.0
    hwire m2 35.0 -5.4 -$xrow
    hwire m2 34.5 5.4 $xout
    vwire m2 5.4 34.0 34.5
    hwire m2 34.0 5.4 $xrow

    # Guard ring, tied to the vss rail at its lower corners
    ring -8.6 25.4 8.6 39.8
    foreach x {-8.6 8.6} {
        stack $x 26.0 1 3
        vwire m3 $x 26.0 $yvss 0.4
        via via3 $x $yvss
    }

    # Degeneration, two rows of four: A B B A over B A A B
    resistor pair.RU $size(pair.R1) 4 0 $yupper
    resistor pair.RL $size(pair.R1) 4 0 $ylower
    set pitch [expr {[dict get $size(pair.R1) W] + 0.48}]
    set ysp(upper) [expr {$yupper + $head + 0.5}]
    set ysn(upper) [expr {$yupper + $head - 0.5}]
    set ysp(lower) [expr {$ylower - $head - 0.5}]
    set ysn(lower) [expr {$ylower - $head + 0.5}]
    foreach row {upper lower} pattern {{A B B A} {B A A B}} {
        foreach k {0 1 2 3} letter $pattern {
            set x [expr {($k - 1.5) * $pitch}]
            via via1 $x [expr {$letter eq "A" ? $ysp($row) : $ysn($row)}]
        }
        set xend [expr {1.5 * $pitch}]
        hwire m2 $ysp($row) -$xend $xend
        hwire m2 $ysn($row) -$xend $xend
    }
    set xtail [expr {1.5 * $pitch + [dict get $size(pair.R1) W] / 2.0 - 0.02}]
    rect m1 -$xtail [expr {$ylower + $head - 1.0}] $xtail [expr {$yupper - $head + 1.0}]

    # Sources down to the resistors
    foreach x {0.45 -0.45} ysrc {30.0 29.0} ys [list $ysp(upper) $ysn(upper)] \
            yl [list $ysp(lower) $ysn(lower)] {
        via via2 $x $ysrc
        vwire m3 $x $ysrc $yl 0.3
        via via2 $x $ys
        via via2 $x $yl
    }

    # Tail mirror, the diode beside the tail with its top edge level
    set nf3 [dict get $size(pair.M3) nf]
    set w3 [expr {[dict get $size(pair.M3) W] / double($nf3)}]
    mos pair.M3 nfet_01v8 $size(pair.M3) 0 [expr {9.0 + $ydrop - $w3 / 2.0}] 1 1 0
    set nf4 [dict get $size(pair.M4) nf]
    set w4 [expr {[dict get $size(pair.M4) W] / double($nf4)}]
    set x4 [expr {[col pair.M3 $nf3] + 0.64 * ($nf4 / 2.0) + 1.2}]
    mos pair.M4 nfet_01v8 $size(pair.M4) $x4 [expr {9.0 + $ydrop - $w4 / 2.0}] 1 1 0
    set ybar [expr {9.0 + $ydrop + 0.275}]
    rect m1 [expr {[col pair.M3 0] - 0.115}] [expr {$ybar - 0.115}] \
            [expr {[col pair.M4 $nf4] + 0.115}] [expr {$ybar + 0.115}]
    rect m1 [expr {[col pair.M4 1] - 0.115}] [expr {9.0 + $ydrop}] \
            [expr {[col pair.M4 1] + 0.115}] $ybar
    for {set k 0} {$k <= $nf3} {incr k} {
        via via1 [col pair.M3 $k] [expr {($k % 2 ? 8.0 : 6.0) + $ydrop}]
    }
    for {set k 0} {$k <= $nf4} {incr k 2} {
        via via1 [col pair.M4 $k] [expr {6.0 + $ydrop}]
    }
    set xtap [expr {[col pair.M3 0] - 0.55}]
    hwire m2 [expr {8.0 + $ydrop}] [col pair.M3 1] [col pair.M3 [expr {$nf3 - 1}]]
    hwire m2 [expr {6.0 + $ydrop}] $xtap [col pair.M4 $nf4]
    via via2 1.6 [expr {8.0 + $ydrop}]
    vwire m3 1.6 [expr {8.0 + $ydrop}] [expr {($ylower + $yupper) / 2.0}] 0.3
    stack 1.6 [expr {($ylower + $yupper) / 2.0}] 1 3

    # Tail taps under the mirror, on the vss rail
    tap p [expr {$xtap - 0.6}] [expr {[col pair.M4 $nf4] + 0.5}] $yvss
    via via1 $xtap [expr {6.0 + $ydrop}]
    vwire m1 $xtap [expr {6.0 + $ydrop}] $yvss 0.26
    foreach x {-3.5 0.0 3.5 6.3} {
        stack $x $yvss 1 4
    }
}

# --------------------------------------------------------------------------
# rx_load: one tier a side, R_D beside M1
# --------------------------------------------------------------------------

proc draw_load {tag side} {
    global size line yvss yvdd xout
    set x0 [expr {$side * 13.5}]
    set nmos {
        {MCG  nfet_01v8_lvt  3.8  g1     vss vss}
        {J1   nfet_01v8      6.5  cm_ctl vss g1}
        {MB   nfet_01v8_lvt  10.0 ib     vss ib}
        {MS   nfet_01v8_lvt  13.7 ib     vss bp}
        {JR   nfet_01v8_lvt  17.0 ib     vss s}
        {MD   nfet_01v8      19.5 s      vss s}
        {MN   nfet_01v8      21.5 s      vss p}
    }
    set pmos {
        {M1   pfet_01v8      6.0  g1  vdd ai}
        {MC   pfet_01v8      9.0  g1  vdd s}
        {M2   pfet_01v8_lvt  12.5 bp  ai  g1}
        {MI   pfet_01v8      16.5 p   vdd ai}
        {MP   pfet_01v8      19.8 p   vdd p}
        {MG   pfet_01v8_hvt  22.2 bp  vdd bp}
        {MGC  pfet_01v8_lvt  29.0 bp  vdd vdd}
    }

    # g1 and ai set the inductor's Q, so their devices sit side by side and
    # their lines stay short
    tier $tag [block_sizes load] $side $x0 28.0 $nmos $pmos \
        {vss cm_ctl ib s p g1 bp} {g1 s p bp ai vdd} \
        {g1 10.5  bp 15.8  s 18.5  p 21.0} \
        [list n vss 33.5  p vdd 33.5  n cm_ctl -0.5  n ib 20.0  p ai 1.0] 8.2

    # R_D from ai up to the output
    set head [expr {[dict get $size(load.RD) L] / 2.0 + 1.08}]
    set xr [expr {$x0 + $side * 1.0}]
    set yai $line($tag,p,ai)
    resistor $tag.RD $size(load.RD) 1 $xr [expr {$yai + $head}]
    via via1 $xr $yai
    set yout [expr {$yai + 2.0 * $head}]
    via via1 $xr $yout
    set line($tag,out) $yout

    # Supplies to the rails
    set xs [expr {$x0 + $side * 33.5}]
    via via2 $xs $line($tag,n,vss)
    vwire m3 $xs $line($tag,n,vss) $yvss 0.4
    via via3 $xs $yvss
    via via2 $xs $line($tag,p,vdd)
    vwire m3 $xs $line($tag,p,vdd) $yvdd 0.4
    via via3 $xs $yvdd
}

# --------------------------------------------------------------------------
# rx_cmfb: sense resistors, error amplifier, compensation capacitor
# --------------------------------------------------------------------------

proc draw_cmfb {yrow1} {
    global size line yvss yvdd

    # Sense resistors as four horizontal rows: RS2B, RS1A, RS2A, RS1B
    set pitch [expr {[dict get $size(cmfb.RS) W] + 0.48}]
    set ybase [expr {$yrow1 - $pitch}]
    set head [resistor cmfb.RS $size(cmfb.RS) 4 0 [expr {$ybase + 1.5 * $pitch}] 90]
    for {set k 0} {$k < 4} {incr k} {
        set row($k) [expr {$ybase + $k * $pitch}]
    }
    global xout
    set outer  $xout
    set middle [expr {$head + 0.12}]
    set inner  [expr {$head - 0.48}]

    # midp and midn bridges on m2
    foreach x [list $inner -$inner] ya [list $row(1) $row(0)] yb [list $row(3) $row(2)] {
        via via1 $x $ya
        via via1 $x $yb
        vwire m2 $x $ya $yb 0.26
    }

    # outp enters at row 1 past a jog as long as the row step, so both
    # outputs run the same length to the resistors
    via via1 [expr {-$outer + $pitch}] $row(1)
    hwire m2 $row(1) -$outer [expr {-$outer + $pitch}]
    via via1 $outer $row(2)

    # sense: row 3 left and row 0 right
    set ysense [expr {$row(3) + 0.9}]
    via via1 -$outer $row(3)
    vwire m2 -$outer $row(3) $ysense 0.26
    stack $middle $row(0) 1 3
    via via2 $middle $ysense
    hwire m2 $ysense -$outer $middle

    # Error amplifier under the short NMOS of loadn, where the lower
    # substrate tie of that row stops
    set x0 32.2
    set nmos {
        {M6 nfet_01v8     -11.0 ib      vss  ib}
        {M5 nfet_01v8     -6.5  ib      vss  tail}
        {M1 nfet_01v8_lvt -2.0  vcm_ref tail x}
        {M2 nfet_01v8_lvt  2.5  sense   tail cm_amp}
    }
    set pmos {
        {M3 pfet_01v8_lvt -1.5 x vdd x}
        {M4 pfet_01v8_lvt  1.5 x vdd cm_amp}
    }
    tier cmfb [block_sizes cmfb] 1 $x0 [expr {$yvss + 4.85}] $nmos $pmos \
        {vss ib tail x cm_amp sense vcm_ref} {x cm_amp vdd} \
        {x -5.5  cm_amp 4.6} \
        {n vss -8.0  p vdd 9.0  n sense 3.2  n vcm_ref -2.5  n ib -8.5  p cm_amp 0.0}

    # sense down beside the pair and across under loadn
    set xsense [expr {$x0 + 3.2}]
    set ycross 20.0
    vwire m3 $middle $ysense $ycross 0.3
    hwire m3 $ycross $middle $xsense 0.3
    vwire m3 $xsense $ycross $line(cmfb,n,sense) 0.3
    via via2 $xsense $line(cmfb,n,sense)

    # Supplies: vss down to the rail, vdd up to the vdd line of loadn
    set xs [expr {$x0 - 8.0}]
    via via2 $xs $line(cmfb,n,vss)
    vwire m3 $xs $line(cmfb,n,vss) $yvss 0.4
    via via3 $xs $yvss
    set xs [expr {$x0 + 9.0}]
    via via2 $xs $line(cmfb,p,vdd)
    vwire m3 $xs $line(cmfb,p,vdd) $line(loadn,p,vdd) 0.4
    via via2 $xs $line(loadn,p,vdd)

    # CC over the sense resistors, below the vdd rail: bottom plate vss from
    # the pair's ring, top plate cm_amp on m4 over loadn. The cell is flipped
    # so that its m4 column on the bottom plate faces loadp, away from the
    # cm_amp wire.
    set capsize $size(cmfb.CC)
    set ycc [expr {$yvdd - 1.2 - [dict get $capsize L] / 2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w [dict get $capsize W] l [dict get $capsize L]]
    place $cell cmfb.CC 0.0 $ycc h
    set ybottom [expr {$ycc - [dict get $capsize L] / 2.0}]
    foreach x {-8.0 8.0} {
        stack $x 39.8 1 3
        vwire m3 $x 39.8 [expr {$ybottom + 0.5}] 0.4
    }
    set xcm [expr {$x0 + 4.6}]
    hwire m4 $ycc 7.0 $xcm 0.6
    vwire m4 $xcm $ycc $line(cmfb,p,cm_amp) 0.6
    stack $xcm $line(cmfb,p,cm_amp) 2 4
    return $ysense
}

# --------------------------------------------------------------------------
# Top level
# --------------------------------------------------------------------------

proc build {outdir} {
    global line size xout port_index ydrop yvss yvdd
    set port_index 0
    set yvdd 55.5
    set xout [expr {[dict get $size(cmfb.RS) L] / 2.0 + 1.85}]
    snap internal
    cellname create rx_core
    load rx_core

    draw_pair
    draw_load loadp -1
    draw_load loadn 1
    set yout $line(loadp,out)
    draw_cmfb $yout

    # Outputs: pair to R_D and on to the sense resistors
    set step [expr {[dict get $size(cmfb.RS) W] + 0.48}]
    foreach x [list -$xout $xout] ytop [list $yout [expr {$yout + $step}]] {
        via via2 $x 34.5
        vwire m3 $x 34.5 $ytop 0.3
        via via2 $x $yout
        hwire m2 $yout $x [expr {$x < 0 ? -14.5 : 14.5}]
        via via2 $x $ytop
    }

    # cm_ctl to the J1 gates of both loads
    hwire m2 40.6 -13.0 13.0
    foreach x {-13.0 13.0} tag {loadp loadn} {
        via via2 $x $line($tag,n,cm_ctl)
        vwire m3 $x $line($tag,n,cm_ctl) 40.6 0.3
        via via2 $x 40.6
    }

    # Rails
    hwire m4 $yvss -48.5 48.5 1.0
    hwire m4 $yvdd -48.5 48.5 1.0

    # Ports
    label_port gp       m2 0.0  38.2
    label_port gn       m2 0.0  39.0
    label_port outp     m3 -$xout 36.0
    label_port outn     m3 $xout  36.0
    label_port vcm_ref  m2 30.2 $line(cmfb,n,vcm_ref)
    label_port cm_amp   m2 35.7 $line(cmfb,n,cm_amp)
    label_port cm_ctl   m2 0.0  40.6
    label_port ib_pair  m1 2.0  [expr {9.275 + $ydrop}]
    label_port ib_loadp m2 -33.5 $line(loadp,n,ib)
    label_port ib_loadn m2 33.5  $line(loadn,n,ib)
    label_port ib_cmfb  m2 24.7 $line(cmfb,n,ib)
    label_port vdd      m4 0.0  $yvdd
    label_port vss      m4 -20.0 $yvss

    file mkdir $outdir
    cd $outdir
    writeall force
    save rx_core
    gds write rx_core.gds
}

if {[catch {build [file normalize build/layout]} message]} {
    puts stderr "rx_core.tcl: $message"
    exit 1
}
quit -noprompt
