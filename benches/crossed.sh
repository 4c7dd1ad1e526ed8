#!/usr/bin/env bash
# Block decks at the crossed corners
set -euo pipefail
coast=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:-$coast/build/crossed}" && cd "${1:-$coast/build/crossed}" && pwd)
workers=${2:-${WORKERS:-1}}
python=${PYTHON:-$coast/build/venv/bin/python}
pdk=${PDK_ROOT:-/opt/pdk}
decks="rx_bias_tb rx_front_tb clk_buf_tb hist_dff_tb sa_slicer_tb level_dac_tb trim_dac_tb trim_settle_tb deser_tb slicer_levels_tb rx_summer_tb"
cells="rx_term rx_buffer rx_bias tap_dac rx_summer sa_slicer trim_dac level_dac nand_latch clk_buf"
crossings=(
    "tt_25c 7nm_TT.pm 0.70 25 1 1"
    "ss_0c_low 7nm_SS.pm 0.665 0 1.15 1.15"
    "ff_105c_low 7nm_FF.pm 0.665 105 0.85 0.85"
    "ss_105c_fastrc 7nm_SS.pm 0.665 105 0.85 0.85"
    "ff_0c_slowrc 7nm_FF.pm 0.735 0 1.15 1.15"
    "ss_0c_high 7nm_SS.pm 0.735 0 0.85 1.15"
)

if ! [[ $workers =~ ^[1-9][0-9]*$ ]]; then
    echo "crossed: worker count '$workers' is not a positive integer"; exit 1
fi

clean_log() {
    (cd "$coast" && "$python" -c "
import sys
from coast import ngspice
sys.exit(bool(ngspice.problems(open(sys.argv[1], errors='replace').read())))
" "$1")
}

prepare_crossing() {
    local name=$1 models=$2 vdd=$3 temp=$4 rscale=$5 cscale=$6
    local folder=$run/$name
    local include=".include $pdk/asap7/models/ngspice/$models"
    local params=".param vdd=$vdd rscale=$rscale cscale=$cscale wscale=1"
    rm -f "$folder/result"
    mkdir -p "$folder/compression"
    printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$pdk" > "$folder/.spiceinit"
    cp "$folder/.spiceinit" "$folder/compression/.spiceinit"

    # Copy every deck with the crossing's header in place of tt_25c's
    for deck in $decks; do
        sed -e "s|^\.include .*/7nm_TT\.pm\$|$include|" \
            -e "s|^\.param vdd=0\.70 rscale=1 cscale=1 wscale=1\$|$params|" \
            -e "s|^\.temp 25\$|.temp $temp|" \
            -e "s|\.\./circuits/|$coast/circuits/|" \
            "$coast/benches/$deck.sp" > "$folder/$deck.sp"

        # Check that each header line was replaced exactly once, so a deck edited since cannot keep tt_25c
        if [ "$(grep -cxF "$include" "$folder/$deck.sp")" != 1 ] \
            || [ "$(grep -cxF "$params" "$folder/$deck.sp")" != 1 ] \
            || [ "$(grep -cxF ".temp $temp" "$folder/$deck.sp")" != 1 ] \
            || [ "$(grep -c '^\.temp\|^\.include .*\.pm' "$folder/$deck.sp")" != 2 ]; then
            echo "crossed: $deck at $name did not take the crossing's header"; return 1
        fi
    done

    # Write the compression sweep's header and cells
    printf '* %s\n%s\n.temp %s\n%s\n' "$name" "$include" "$temp" "$params" > "$folder/compression/header.spice"
    for cell in $cells; do cat "$coast/circuits/$cell.sp"; done > "$folder/compression/cells.spice"
}

run_crossing() {
    local name=$1 vdd=$3
    local folder=$run/$name failed=""

    # Sweep the front end's DC transfer, the model's compression table
    if ! (cd "$coast" && SPICE_USERINIT_DIR="$folder/compression" "$python" -c "
import sys
from pathlib import Path
import numpy as np
from coast import blocks, lane
folder = Path(sys.argv[1])
corner = lane.Corner(sys.argv[2], float(sys.argv[3]), folder / 'header.spice', folder / 'cells.spice', folder)
source, output = blocks.compression(corner)
np.savetxt(folder / 'compression_table.txt', np.column_stack((source, output)), header='source_v output_v')
print(f'crossed: compression table of {sys.argv[2]} in {folder}')
" "$folder/compression" "$name" "$vdd"); then
        failed="$failed compression"
    fi

    # Run every deck, reading the log as well because an aborted run can exit with 0
    for deck in $decks; do
        echo "crossed: $deck at $name"
        if ! (cd "$folder" && SPICE_USERINIT_DIR="$folder" ngspice -b "$deck.sp" > "$deck.log" 2>&1); then
            echo "crossed: $deck at $name exited non-zero, see $folder/$deck.log"
            failed="$failed $deck"
        elif ! clean_log "$folder/$deck.log"; then
            echo "crossed: $deck at $name reports a failed analysis, see $folder/$deck.log"
            failed="$failed $deck"
        fi
    done

    # Write the builtin's figures to a file, because in a pipe it would time a fresh subshell
    times > "$folder/cpu_times"
    echo "${failed:- none}" > "$folder/result"
    echo "crossed: $name done, failed:${failed:- none}, CPU user and system of its runs: $(tail -n 1 "$folder/cpu_times")"
}

# Copy every deck before any runs, so that every crossing sees the same decks and cells
for crossing in "${crossings[@]}"; do
    # shellcheck disable=SC2086
    prepare_crossing $crossing
done
(cd "$coast" && sha256sum benches/*.sp circuits/*.sp) > "$run/sources.sha256"

# Run the crossings, at most $workers at a time, one folder each
echo "crossed: ${#crossings[@]} crossings in $run, $workers at a time"
for crossing in "${crossings[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do
        wait -n || true
    done
    # shellcheck disable=SC2086
    run_crossing $crossing &
done
wait

# Sum up, failing on any crossing that did not finish or had a deck fail
status=0
for crossing in "${crossings[@]}"; do
    name=${crossing%% *}
    result=$(cat "$run/$name/result" 2>/dev/null || echo " did not finish")
    echo "crossed: $name:$result"
    [ "$result" = " none" ] || status=1
done
(cd "$coast" && "$python" -m coast.crossed "$run") || status=1
exit $status
