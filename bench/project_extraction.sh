#!/usr/bin/env bash
# Runs a plain deck with every drawn block on the project's own extraction. signoff
# refuses the sampler's (signoff/pending), so this command bench stands in for the
# figures that the sampler's plate terms move. The model's bench does the same swap.
set -euo pipefail
root=$PWD
deck=$1
cd "$SIGNOFF_DIR"

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
python3 "$root/tools/project_cells.py" "$SIGNOFF_NETLIST" "$root" > project_cells.spice

{
    head -n 1 "$root/$deck"
    echo ".include header.spice"
    echo ".include project_cells.spice"
    tail -n +2 "$root/$deck" | grep -v -i '^\.include \.\./netlist/watrail_' \
        | sed "s#^\.include \.\./netlist/#.include $root/netlist/#; s#^\.include \([a-z_]*\.inc\)#.include $root/bench/\1#"
} > run.sp

status=0
ngspice -b run.sp > run.log 2>&1 || status=$?
cat run.log
if [ "$status" -ne 0 ] || grep -qiE "^error|error:|cannot open|timestep too small|aborted" run.log; then
    echo "project_extraction: ngspice failed on $deck" >&2
    exit 1
fi
