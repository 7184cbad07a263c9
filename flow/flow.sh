#!/usr/bin/env bash
# ==========================================================================
# flow.sh    ORFS run of rx_sequencer and its sign-off figures
# ==========================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

export PROJECT_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# abc hangs when TMPDIR is long and TERM is unset
export TMPDIR=/tmp

fail() {
    echo "flow.sh: error: $*" >&2
    exit 1
}

[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
mkdir -p "$run" && run=$(cd "$run" && pwd) || fail "cannot create $run"

# A rerun in the same folder starts clean, so no stale report is read
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

(
    cd "$run" &&
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" finish
) > "$run/flow.log" 2>&1 || fail "the flow stopped, see $run/flow.log"

python3 "$root/flow/flow_figures.py" "$run"
