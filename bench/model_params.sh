#!/usr/bin/env bash
# Runs in a folder of its own with SIGNOFF_HEADER and SIGNOFF_NETLIST set, and leaves
# watrail_model.params there.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "$SIGNOFF_NETLIST" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice

# block simulations
for deck in model_ac model_hold model_buffer; do
    sed "s#\$ROOT#$root#g" "$root/bench/$deck.sp" > "$deck.sp"
    status=0
    ngspice -b "$deck.sp" > "$deck.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] || grep -qiE "^error|error:|cannot open|timestep too small|aborted" "$deck.log"; then
        echo "model_params: $deck failed, see $PWD/$deck.log" >&2
        exit 1
    fi
done

python3 "$root/tools/watrail_params.py" .
