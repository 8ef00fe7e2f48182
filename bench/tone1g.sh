#!/usr/bin/env bash
# Runs bench/DECK.sp, a 1 GHz tone deck that sources its ac reference bench/DECK_reference.cir,
# then the alias measurement with any further arguments. It is a command bench because Icarus
# runs once in a process, so the reference is a second circuit that needs the header and cells
# of the run folder.
set -euo pipefail
root=$PWD
deck=$1
shift
cd "$SIGNOFF_DIR"
for file in $deck.sp ${deck}_reference.cir watrail_wake.inc watrail_awake.inc; do
    sed "s#\$ROOT/bench/##; s#\$ROOT#$root#g; s#\"[^\"]*watrail_seq.vvp\"#\"./watrail_seq.vvp\"#" "$root/bench/$file" > "$file"
done
ln -sf "$root/build/rtl/watrail_seq.vvp" watrail_seq.vvp
status=0
ngspice -b $deck.sp > $deck.log 2>&1 || status=$?
cat $deck.log
if [ "$status" -ne 0 ] || grep -qiE "^error|mismatched|cannot open|failed to" $deck.log; then
    echo "$deck: ngspice failed" >&2
    exit 1
fi
python3 "$root/tools/watrail_meas.py" alias alias.txt $deck.log "$@"
