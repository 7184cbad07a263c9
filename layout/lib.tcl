# ==========================================================================
# lib.tcl    Magic drawing primitives over the kit's generators
# ==========================================================================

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

# Ports are numbered on from port_index, which a cell sets to 0 before its first
proc label_port {name layer x y} {
    global port_index
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make [incr port_index]
}

# --------------------------------------------------------------------------
# Devices from the kit's generators
# --------------------------------------------------------------------------

# mos keeps each device in dev and tier keeps its m2 lines in line, both by
# key, so the floorplan can find columns, edges and lines after drawing.

# Widths that the kit's res_high_po generators draw
set res_widths {0.35 0p35  0.69 0p69  1.41 1p41  2.85 2p85  5.73 5p73}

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

# Each device is {name model dx gate source drain}, and sizes holds its
# {W L nf} by name. NMOS hang from ynt with their gates below, PMOS stand
# above the channel with their gates on top, so every column and gate
# reaches the channel on m1. Nets needed by both rows get a line in each
# half, joined on m3. fartap, if given, ends the lower substrate tie at that
# dx so the space under short devices stays free.
proc tier {tag sizes side x0 ynt nmos pmos nlines plines joins reach {fartap ""}} {
    global line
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
            set sz [dict get $sizes $name]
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
