#!/usr/bin/env bash
# velsense schematic pictures

set -euo pipefail

repository=$(cd "$(dirname "$0")/.." && pwd)
# Print the two wide sheets larger so their labels stay legible
sheets=(velsense_bias:2000x1100 velsense_stage1:1600x900 velsense_stage2:1600x900 velsense_network:2000x1100)
out_dir=$repository/doc/img
xschemrc=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc
limit=$((150 * 1024))

# Check the tools
for tool in xvfb-run xschem; do
    command -v "$tool" >/dev/null || { echo "schematic_pngs.sh: $tool not found" >&2; exit 1; }
done
[ -f "$xschemrc" ] || { echo "schematic_pngs.sh: no xschemrc at $xschemrc" >&2; exit 1; }

# Give xschem a private HOME, since it needs a .xschem folder there
home=$repository/build/xschem-home
mkdir -p "$home/.xschem" "$out_dir"

cd "$repository/xschem"
for sheet in "${sheets[@]}"; do
    cell=${sheet%%:*}
    size=${sheet#*:}
    png=$out_dir/schematic_$cell.png
    echo "schematic_pngs.sh: printing $cell at $size to $png"
    rm -f "$png"

    # Print under a virtual display because xschem needs X even for a PNG
    HOME=$home xvfb-run -a -s '-screen 0 2400x1400x24' xschem --rcfile "$xschemrc" \
        --tcl 'set undo_type memory; set dark_colorscheme 0' \
        --command "xschem zoom_full; xschem print png $png ${size%x*} ${size#*x}; exit" \
        "$cell.sch" </dev/null

    # Check the result
    [ -s "$png" ] || { echo "schematic_pngs.sh: xschem wrote no $png" >&2; exit 1; }
    bytes=$(stat -c %s "$png")
    echo "schematic_pngs.sh: $png is $((bytes / 1024)) kB"
    if [ "$bytes" -gt "$limit" ]; then
        echo "schematic_pngs.sh: $png is above 150 kB" >&2
        exit 1
    fi
done
echo "schematic_pngs.sh: done"
