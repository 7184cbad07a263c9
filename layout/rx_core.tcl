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

# Widths that the kit's res_high_po generators draw
set res_widths {0.35 0p35  0.69 0p69  1.41 1p41  2.85 2p85  5.73 5p73}

# --------------------------------------------------------------------------
# Drawing primitives (um)
# --------------------------------------------------------------------------

proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
               [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# The kit's own contact procedures add the metal enclosures
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [iu [expr {$x - $half}]] [iu [expr {$y - $half}]] \
               [iu [expr {$x + $half}]] [iu [expr {$y + $half}]]
    sky130::${kind}_draw
}

# A stack through metal3 gets a pad of the minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
    if {$from <= 2 && $to >= 4} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Horizontal tap stripe on a centre line, li always, m1 if asked
proc tap {kind x1 x2 y {metal 1}} {
    set box [list $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]]
    set cut [list [expr {min($x1, $x2) + 0.3}] [expr {$y - 0.085}] \
                  [expr {max($x1, $x2) - 0.3}] [expr {$y + 0.085}]]
    rect li {*}$box
    rect [dict get {p psd n nsd} $kind] {*}$box
    rect [dict get {p psc n nsc} $kind] {*}$cut
    if {$metal} {
        rect mcon {*}$cut
        lassign $cut xa ya xb yb
        rect m1 [expr {$xa - 0.06}] [expr {$ya - 0.06}] [expr {$xb + 0.06}] [expr {$yb + 0.06}]
    }
}

# Substrate ring on a centre-line box, with m1 on every side
proc ring {x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    sky130::guard_ring_draw psc psd
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$ya == $yb} {
            rect mcon [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$ya + 0.085}]
        } else {
            rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xa + 0.085}] [expr {$yb - 0.3}]
        }
        rect m1 [expr {$xa - 0.145}] [expr {$ya - 0.145}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
    }
}

proc label_port {name layer x y} {
    global port_index
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make [incr port_index]
}

# --------------------------------------------------------------------------
# Devices from the kit's generators
# --------------------------------------------------------------------------

proc place {cell key x y {orient 0}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell $orient child 0 0 parent [iu $x] [iu $y]
    identify [string map {. _} $key]
}

# (x, y) is the centre of the diffusion. side = -1 mirrors the column
# order, so mirrored blocks keep their nets.
proc mos {key model size x y side topc botc {viagate 100}} {
    global dev
    set nf     [dict get $size nf]
    set length [dict get $size L]
    set finger [expr {[dict get $size W] / double($nf)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $finger l $length nf $nf \
                  guard 0 topc $topc botc $botc viagate $viagate]
    set pmos  [string match *pfet* $model]
    set pitch [expr {ceil((max($length, 0.185) + 0.29) * 100.0 - 1e-6) / 100.0}]
    set gate  [expr {$pmos ? 0.32 : 0.275}]

    # With one row of poly contacts the generator centres the whole device,
    # which moves the diffusion away from that row. Short multi-finger
    # gates always get both rows.
    set shift 0.0
    if {$topc != $botc && !($nf > 1 && $length < 0.26)} {
        set shift [expr {($pmos ? 0.18 : 0.155) * ($topc ? -1 : 1)}]
    }
    place $cell $key $x [expr {$y - $shift}]
    set dev($key) [dict create x $x y $y w $finger nf $nf pitch $pitch side $side gate $gate]
}

proc col {key k} {
    global dev
    set d $dev($key)
    return [expr {[dict get $d x] + [dict get $d side] * ($k - [dict get $d nf] / 2.0) \
                  * [dict get $d pitch]}]
}

proc edge {key which} {
    global dev
    set d $dev($key)
    set half [expr {[dict get $d w] / 2.0}]
    return [expr {$which eq "top" ? [dict get $d y] + $half : [dict get $d y] - $half}]
}

proc alternating {size} {
    return [expr {[dict get $size nf] > 1 && [dict get $size L] < 0.26}]
}

# Short multi-finger gates alternate their poly contacts between both sides,
# and on the channel side m1 pads would short the columns. Such devices get
# li-only contacts, joined by li bars on both sides and an li strap beside
# the last column, and leave on m1 from the channel side of the strap.
proc gate_li {key near ytarget} {
    global dev
    set d $dev($key)
    set side [dict get $d side]
    set offset [dict get $d gate]
    set ynear [expr {[edge $key $near] + ($near eq "top" ? $offset : -$offset)}]
    set yfar  [expr {[edge $key [expr {$near eq "top" ? "bottom" : "top"}]] \
                     + ($near eq "top" ? -$offset : $offset)}]
    set first [expr {([col $key 0] + [col $key 1]) / 2.0}]
    set xc [expr {[col $key [dict get $d nf]] + $side * 0.5}]
    foreach y [list $ynear $yfar] {
        hwire li $y $first $xc 0.17
    }
    vwire li $xc $ynear $yfar 0.17
    via mcon $xc $ynear
    vwire m1 $xc $ynear $ytarget 0.26
    return [list $xc $ynear]
}

# Gate bar over the poly contacts on one side, with a connector beside the
# last column that runs to ytarget
proc gate_bar {key which {ytarget ""}} {
    global dev
    set d $dev($key)
    set side [dict get $d side]
    set offset [expr {[dict get $d gate] * ($which eq "top" ? 1 : -1)}]
    set ybar [expr {[edge $key $which] + $offset}]
    set first [col $key 0]
    set last  [col $key [dict get $d nf]]
    set xc [expr {$last + $side * 0.5}]
    rect m1 [expr {$first - $side * 0.115}] [expr {$ybar - 0.115}] \
            [expr {$xc + $side * 0.13}] [expr {$ybar + 0.115}]
    if {$ytarget ne ""} {
        vwire m1 $xc $ybar $ytarget 0.26
    }
    return [list $xc $ybar]
}

proc resistor {key size nx x y {orient 0}} {
    global res_widths
    set width [dict get $size W]
    set model ""
    foreach {drawn suffix} $res_widths {
        if {abs($width - $drawn) < 1e-6} {
            set model sky130_fd_pr__res_high_po_$suffix
        }
    }
    if {$model eq ""} {
        error "$key: no res_high_po generator draws W = $width um"
    }
    set cell [magic::gencell_makecell sky130::$model w $width l [dict get $size L] \
                  nx $nx guard 0]
    place $cell $key $x $y $orient

    # Centre of the terminal pads from the resistor's centre
    return [expr {[dict get $size L] / 2.0 + 1.0}]
}

# --------------------------------------------------------------------------
# Tier: NMOS row, channel of m2 lines, PMOS row in one n-well
# --------------------------------------------------------------------------

# Each device is {name model dx gate source drain}. NMOS hang from ynt with
# their gates below, PMOS stand above the channel with their gates on top,
# so every column and gate reaches the channel on m1. Nets needed by both
# rows get a line in each half, joined on m3. fartap, if given, ends the
# lower substrate tie at that dx so the space under short devices stays free.
proc tier {tag side x0 ynt nmos pmos nlines plines joins reach {fartap ""}} {
    global size line
    set y [expr {$ynt + 1.3}]
    foreach net $nlines {
        set line($tag,n,$net) $y
        set y [expr {$y + 0.6}]
    }
    foreach net $plines {
        set line($tag,p,$net) $y
        set y [expr {$y + 0.6}]
    }
    set ytapp [expr {$ynt + 0.6}]
    set ytapn [expr {$y - 0.6 + 0.7}]
    set ypb   [expr {$ytapn + 0.7}]
    array set points {}
    set bounds(n) {}
    set bounds(p) {}
    set ptop $ypb
    set nbottom $ynt

    foreach half {n p} devices [list $nmos $pmos] {
        foreach device $devices {
            lassign $device name model dx gate source drain
            set key $tag.$name
            set sz $size([expr {[string match load* $tag] ? "load" : $tag}].$name)
            set finger [expr {[dict get $sz W] / double([dict get $sz nf])}]
            set x [expr {$x0 + $side * $dx}]
            set viagate [expr {[alternating $sz] ? 0 : 100}]
            if {$half eq "n"} {
                mos $key $model $sz $x [expr {$ynt - $finger / 2.0}] $side 0 1 $viagate
                set near top
                set far  bottom
                set nbottom [expr {min($nbottom, $ynt - $finger - 0.85)}]
            } else {
                mos $key $model $sz $x [expr {$ypb + $finger / 2.0}] $side 1 0 $viagate
                set near bottom
                set far  top
                set ptop [expr {max($ptop, $ypb + $finger + 0.85)}]
            }
            set nf [dict get $sz nf]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $drain : $source}]
                set xk [col $key $k]
                set yl $line($tag,$half,$net)
                rect m1 [expr {$xk - 0.115}] [edge $key $near] [expr {$xk + 0.115}] $yl
                via via1 $xk $yl
                lappend points($half,$net) $xk
            }
            if {$viagate} {
                lassign [gate_bar $key $far $line($tag,$half,$gate)] xc ybar
            } else {
                lassign [gate_li $key $near $line($tag,$half,$gate)] xc ybar
            }
            via via1 $xc $line($tag,$half,$gate)
            lappend points($half,$gate) $xc
            lappend bounds($half) [col $key 0] $xc
        }
    }

    # Joins between the halves
    foreach {net dx} $joins {
        set x [expr {$x0 + $side * $dx}]
        vwire m3 $x $line($tag,n,$net) $line($tag,p,$net) 0.3
        via via2 $x $line($tag,n,$net)
        via via2 $x $line($tag,p,$net)
        lappend points(n,$net) $x
        lappend points(p,$net) $x
    }
    foreach {half net dx} $reach {
        lappend points($half,$net) [expr {$x0 + $side * $dx}]
    }

    # Substrate and well ties on both sides of each row, li only so that the
    # columns cross them on m1, tied at the inner end
    foreach half {n p} kind {p n} ytap [list $ytapp $ytapn] yfar [list $nbottom $ptop] \
            supply {vss vdd} {
        set xs [lsort -real $bounds($half)]
        set inner [expr {$side > 0 ? [lindex $xs 0] - 1.3 : [lindex $xs end] + 1.3}]
        set outer [expr {$side > 0 ? [lindex $xs end] + 0.5 : [lindex $xs 0] - 0.5}]
        set xj [expr {$inner + $side * 0.35}]
        foreach y [list $ytap $yfar] {
            set xend $outer
            if {$y == $nbottom && $fartap ne ""} {
                set xend [expr {$x0 + $side * $fartap}]
            }
            tap $kind $inner $xend $y 0
            via mcon $xj $y
        }
        vwire m1 $xj $yfar $line($tag,$half,$supply) 0.26
        via via1 $xj $line($tag,$half,$supply)
        lappend points($half,$supply) $xj
        if {$half eq "p"} {
            rect nwell [expr {$inner - $side * 0.4}] [expr {$ytapn - 0.5}] \
                       [expr {$outer + $side * 0.4}] [expr {$ptop + 0.5}]
        }
    }

    foreach name [array names points] {
        lassign [split $name ,] half net
        set xs [lsort -real $points($name)]
        hwire m2 $line($tag,$half,$net) [lindex $xs 0] [lindex $xs end]
    }
    return $ypb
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
    tier $tag $side $x0 28.0 $nmos $pmos \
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
    tier cmfb 1 $x0 [expr {$yvss + 4.85}] $nmos $pmos \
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
