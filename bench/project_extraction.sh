#!/usr/bin/env bash
# Runs a plain deck with every drawn block on the project's own extraction. signoff
# refuses the sampler's and the dividers' (signoff/pending), so this command bench stands
# in for the figures that their plate terms move. The model's bench does the same swap.
# Usage: project_extraction.sh DECK [MEASURE ARGS...], where MEASURE is a kind of
# tools/watrail_meas.py that then reads alias.txt and run.log with ARGS.
set -euo pipefail
root=$PWD
deck=$1
shift
cd "$SIGNOFF_DIR"

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
python3 "$root/tools/project_cells.py" "$SIGNOFF_NETLIST" "$root" > project_cells.spice

{
    head -n 1 "$root/$deck"
    echo ".include header.spice"
    echo ".include project_cells.spice"
    # a leaf that the netlist holds comes from it, any other from its schematic
    tail -n +2 "$root/$deck" | awk -v cells="$(grep -io '^\.subckt [a-z0-9_]*' project_cells.spice | cut -d' ' -f2 | tr 'A-Z' 'a-z')" '
        BEGIN { split(cells, list, "\n"); for (i in list) held[list[i]] = 1 }
        match(tolower($0), /^\.include \.\.\/netlist\/watrail_[a-z0-9_]*\.spice/) {
            cell = tolower($2); sub(/^\.\.\/netlist\//, "", cell); sub(/\.spice$/, "", cell)
            if (cell in held) next
        }
        { print }' \
        | sed "s#^\.include \.\./netlist/#.include $root/netlist/#; s#^\.include \([a-z_]*\.inc\)#.include $root/bench/\1#"
} > run.sp

status=0
ngspice -b run.sp > run.log 2>&1 || status=$?
cat run.log
if [ "$status" -ne 0 ] || grep -qiE "^error|error:|cannot open|timestep too small|aborted" run.log; then
    echo "project_extraction: ngspice failed on $deck" >&2
    exit 1
fi
if [ "$#" -gt 0 ]; then
    measure=$1
    shift
    python3 "$root/tools/watrail_meas.py" "$measure" alias.txt run.log "$@"
fi
