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

# the harnesses, with the project's root written in for d_cosim's sequencer
for include in $(grep -io '^\.include [a-z_]*\.inc' "$root/$deck" | cut -d' ' -f2); do
    sed "s#\$ROOT#$root#g" "$root/bench/$include" > "$include"
done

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
        | sed "s#^\.include \.\./netlist/#.include $root/netlist/#; s#\$ROOT#$root#g"
} > run.sp

status=0
ngspice -b run.sp < /dev/null > run.log 2>&1 || status=$?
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
