#!/bin/bash
# rx_logic through the OpenROAD flow

set -euo pipefail

work=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${2:-4}
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
all_stages=(synth floorplan place cts route finish)

# Sort the remaining words into stages and make variables, which override flow/config.mk for trials
stages=()
settings=()
for word in "${@:3}"; do
    if [[ $word =~ ^[A-Z][A-Z0-9_]*= ]]; then
        settings+=("$word")
    elif [[ " ${all_stages[*]} " == *" $word "* ]]; then
        stages+=("$word")
    else
        echo "flow: '$word' is neither a stage (${all_stages[*]}) nor NAME=value"
        exit 2
    fi
done
[ ${#stages[@]} -gt 0 ] || stages=("${all_stages[@]}")

# Keep Yosys's abc off long temporary paths
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# Start from an empty run, and snapshot the RTL so that an edit during the run cannot restart synthesis
# A run that starts at a later stage continues the one in the folder, with the RTL snapshot of its synthesis.
if [ "${stages[0]}" = synth ]; then
    rm -rf "$work/rtl" "$work/results" "$work/logs" "$work/reports" "$work/objects"
    mkdir -p "$work/rtl"
    cp "$root"/rtl/*.sv "$work/rtl/"
    {
        git -C "$root" rev-parse HEAD 2>/dev/null || echo "no commit"
        git -C "$root" status --short -- rtl 2>/dev/null || true
    } > "$work/rtl_state.txt"
elif [ ! -s "$work/rtl_state.txt" ]; then
    echo "flow: no earlier run in $work to continue with stage ${stages[0]}"
    exit 2
fi

run_make() {
    make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
        COAST_RTL="$work/rtl" NUM_CORES="$cores" ${settings[@]+"${settings[@]}"} "$@"
}

# Synthesise, place, build the clock tree, route and finish
# Only the final stage writes the timing reports, because each one costs about 15 CPU seconds. The kit's
# KLayout DRC (`make drc`) is not run and `make lvs` fails as installed, so nothing counts either.
for stage in "${stages[@]}"; do
    echo "flow: stage $stage"
    skip_metrics=1
    [ "$stage" = finish ] && skip_metrics=0
    run_make SKIP_REPORT_METRICS=$skip_metrics "$stage" > "$work/make_$stage.log" 2>&1 || {
        echo "flow: stage $stage failed, see $work/make_$stage.log"
        tail -n 20 "$work/make_$stage.log"
        exit 1
    }
done
echo "flow: ${stages[*]} done in $work"
