#!/usr/bin/env bash
# ==========================================================================
# logic.sh    Icarus runs of the sequencer bench and reset test
# ==========================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
    echo "logic.sh: error: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
# Compile and simulate
# --------------------------------------------------------------------------

# The clock-gate cell's timing model drives its latch from delayed inputs
# that only a specify block sets, so the kit models are taken as FUNCTIONAL.
simulate() {
    local name=$1 bench=$2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$run/$name.vvp" \
        "$root/$bench" "$root/rtl/rx_sequencer.sv" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
        > "$run/$name.compile.log" 2>&1 \
        || fail "$name: compilation failed, see $run/$name.compile.log"
    vvp -n "$run/$name.vvp" > "$run/$name.log" 2>&1 \
        || fail "$name: simulation failed, see $run/$name.log"
}

# One summary line whose counts agree with the check lines above it
tally() {
    local name=$1 key=$2
    awk -v key="$key" '
        /^(pass|FAIL)  / { checks++; failed += ($1 == "FAIL") }
        /^summary /      { summaries++; value = $3; total = $5
                           valid = NF == 5 && $2 == key && $3 ~ /^[0-9]+$/ &&
                                   $4 == "checks" && $5 ~ /^[0-9]+$/ }
        END {
            if (summaries != 1 || !valid || checks == 0 || total != checks || value != failed)
                exit 1
            print value
        }' "$run/$name.log" \
        || fail "$name: no summary line, or one that disagrees with its checks, see $run/$name.log"
}

mkdir -p "$run" || fail "cannot create $run"
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "kit model $file not found"
done

simulate bench tb/rx_sequencer_tb.sv
simulate reset tb/rx_sequencer_reset_tb.sv
failures=$(tally bench failures) || exit 1
unknowns=$(tally reset unknowns) || exit 1

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

grep -h -E '^(pass|FAIL)  ' "$run/bench.log" "$run/reset.log"
echo "failures = $failures"
echo "unknowns = $unknowns"
