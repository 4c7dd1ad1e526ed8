#!/usr/bin/env bash
# Block decks at the crossed corners
set -euo pipefail
coast=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$coast/build/crossed}
python=${PYTHON:-$coast/build/venv/bin/python}
decks="rx_bias_tb rx_front_tb clk_buf_tb hist_dff_tb sa_slicer_tb level_dac_tb trim_dac_tb deser_tb slicer_levels_tb rx_summer_tb"
cells="rx_term rx_buffer rx_bias tap_dac rx_summer sa_slicer trim_dac level_dac nand_latch clk_buf"

printf '%s\n' \
    "tt_25c 7nm_TT.pm 0.70 25 1 1" \
    "ss_0c_low 7nm_SS.pm 0.665 0 1.15 1.15" \
    "ff_105c_low 7nm_FF.pm 0.665 105 0.85 0.85" \
    "ss_105c_fastrc 7nm_SS.pm 0.665 105 0.85 0.85" \
    "ff_0c_slowrc 7nm_FF.pm 0.735 0 1.15 1.15" \
    "ss_0c_high 7nm_SS.pm 0.735 0 0.85 1.15" |
while read -r name models vdd temp rscale cscale; do
    # Write the corner folder with the decks' tt_25c header replaced
    folder=$run/$name
    mkdir -p "$folder/compression"
    printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:-/opt/pdk}" > "$folder/.spiceinit"
    cp "$folder/.spiceinit" "$folder/compression/.spiceinit"
    for deck in $decks; do
        sed -e "s|^\.include .*/7nm_TT\.pm|.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/$models|" \
            -e "s|^\.param vdd=0\.70 rscale=1 cscale=1 wscale=1\$|.param vdd=$vdd rscale=$rscale cscale=$cscale wscale=1|" \
            -e "s|^\.temp 25\$|.temp $temp|" \
            -e "s|\.\./circuits/|$coast/circuits/|" \
            "$coast/benches/$deck.sp" > "$folder/$deck.sp"
        if [ "$name" != tt_25c ] && grep -q "7nm_TT.pm" "$folder/$deck.sp"; then
            echo "crossed: $deck keeps the tt_25c header"; exit 1
        fi
    done

    # Run every deck
    for deck in $decks; do
        echo "crossed: $deck at $name"
        (cd "$folder" && SPICE_USERINIT_DIR="$folder" ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
            || echo "crossed: $deck at $name exited non-zero, see $folder/$deck.log"
    done

    # Sweep the front end's DC transfer, the model's compression table
    printf '* %s\n.include %s/asap7/models/ngspice/%s\n.temp %s\n.param vdd=%s rscale=%s cscale=%s wscale=1\n' \
        "$name" "${PDK_ROOT:-/opt/pdk}" "$models" "$temp" "$vdd" "$rscale" "$cscale" > "$folder/compression/header.spice"
    for cell in $cells; do cat "$coast/circuits/$cell.sp"; done > "$folder/compression/cells.spice"
    (cd "$coast" && SPICE_USERINIT_DIR="$folder/compression" "$python" -c "
import sys
from pathlib import Path
import numpy as np
from coast import blocks, lane
folder = Path(sys.argv[1])
corner = lane.Corner(sys.argv[2], float(sys.argv[3]), folder / 'header.spice', folder / 'cells.spice', folder)
source, output = blocks.compression(corner)
np.savetxt(folder / 'compression_table.txt', np.column_stack((source, output)), header='source_v output_v')
print(f'crossed: compression table of {sys.argv[2]} in {folder}')
" "$folder/compression" "$name" "$vdd")
done
