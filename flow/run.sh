#!/bin/bash
# rx_logic through the OpenROAD flow

set -euo pipefail

work=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${2:-4}
# Make variables after the core count override flow/config.mk, for trials
settings=("${@:3}")
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Keep Yosys's abc off long temporary paths
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# Start from an empty run, and snapshot the RTL so that an edit during the run cannot restart synthesis
rm -rf "$work/rtl" "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work/rtl"
cp "$root"/rtl/*.sv "$work/rtl/"
{
    git -C "$root" rev-parse HEAD 2>/dev/null || echo "no commit"
    git -C "$root" status --short -- rtl 2>/dev/null || true
} > "$work/rtl_state.txt"

run_make() {
    make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
        COAST_RTL="$work/rtl" NUM_CORES="$cores" ${settings[@]+"${settings[@]}"} "$@"
}

# Synthesise, place, build the clock tree, route and finish
# Only the final stage writes the timing reports, because each one costs about 15 CPU seconds. The kit's
# KLayout DRC (`make drc`) is not run and `make lvs` fails as installed, so nothing counts either.
for stage in synth floorplan place cts route finish; do
    echo "flow: stage $stage"
    skip_metrics=1
    [ "$stage" = finish ] && skip_metrics=0
    run_make SKIP_REPORT_METRICS=$skip_metrics "$stage" > "$work/make_$stage.log" 2>&1 || {
        echo "flow: stage $stage failed, see $work/make_$stage.log"
        tail -n 20 "$work/make_$stage.log"
        exit 1
    }
done
echo "flow: done in $work"
