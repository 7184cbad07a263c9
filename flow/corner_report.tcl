# ==========================================================================
# corner_report.tcl    slack of each corner and unrouted nets
# ==========================================================================

# Sourced by the flow after its final report, with every corner loaded and
# the extracted parasitics read
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

puts $report [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
    puts $report [format "%-8s %12.4f %12.4f" $corner \
        [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}

# --------------------------------------------------------------------------
# Unrouted nets
# --------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report [format "%-8s %12d" unrouted $unrouted]
close $report
