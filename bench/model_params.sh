#!/usr/bin/env bash
# Runs in a folder of its own with SIGNOFF_HEADER and SIGNOFF_NETLIST set, and leaves
# watrail_model.params there. With the argument "divider" it runs the AC deck alone and
# prints the model's divider ratios and their flatness, taken as the full run takes them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mode=${1:-all}
case "$mode" in
    all) decks="model_ac model_hold model_buffer holdstep" ;;
    divider) decks="model_ac" ;;
    *) echo "model_params: unknown mode $mode" >&2; exit 1 ;;
esac

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
# every drawn block on the project's own extraction, as in bench/project_extraction.sh:
# signoff's carries the plate terms of the hold capacitor on HOLD (signoff/pending)
python3 "$root/tools/project_cells.py" "$SIGNOFF_NETLIST" "$root" > cells.project.spice
mv cells.project.spice cells.spice

# decks of the model's own
for deck in model_ac model_hold model_buffer; do
    sed "s#\$ROOT#$root#g" "$root/bench/$deck.sp" > "$deck.sp"
done

# the holdstep row's bench, which wakes the macro through the sequencer, for the kickback,
# with the ground channel's nodes written beside the rail channel's
sed "1a .include header.spice\n.include cells.spice" "$root/bench/holdstep.sp" \
    | sed "s#\.\./netlist/#$root/netlist/#; s#\$ROOT#$root#g" \
    | sed "/^save v(out) /a save v(outg) v(xmacro.holdg) v(xmacro.midg) v(xmacro.xsamplerg.well)" \
    | sed "/^wrdata holdstep_paths.txt /a wrdata holdstep_ground.txt v(outg) v(xmacro.holdg) v(ckin) v(ready) v(xmacro.phi) v(vssa)\nwrdata holdstep_ground_paths.txt v(xmacro.midg) v(xmacro.xsamplerg.well) v(vssa)" \
    > holdstep.sp
if [ "$(grep -c "xmacro.holdg" holdstep.sp)" -ne 2 ]; then
    echo "model_params: bench/holdstep.sp no longer has the save and wrdata lines that the ground channel's outputs follow" >&2
    exit 1
fi
sed "s#\"[^\"]*watrail_seq.vvp\"#\"./watrail_seq.vvp\"#; s#\$ROOT#$root#g" "$root/bench/watrail_wake.inc" > watrail_wake.inc
if [ ! -f "$root/build/rtl/watrail_seq.vvp" ]; then
    echo "model_params: $root/build/rtl/watrail_seq.vvp is missing (make rtl)" >&2
    exit 1
fi
ln -sf "$root/build/rtl/watrail_seq.vvp" watrail_seq.vvp

# block simulations
for deck in $decks; do
    status=0
    ngspice -b "$deck.sp" > "$deck.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] || grep -qiE "^error|error:|cannot open|failed to|mismatched|timestep too small|aborted" "$deck.log"; then
        echo "model_params: $deck failed, see $PWD/$deck.log" >&2
        exit 1
    fi
done

if [ "$mode" = divider ]; then
    python3 "$root/tools/watrail_params.py" divider .
else
    python3 "$root/tools/watrail_params.py" measure .
fi
