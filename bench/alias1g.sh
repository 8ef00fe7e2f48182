#!/usr/bin/env bash
# a command bench, because Icarus runs once in a process: alias1g.sp sources its ac
# reference as a second circuit, so both need the header and cells of the run folder
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
for file in alias1g.sp alias1g_reference.cir watrail_wake.inc watrail_awake.inc; do
    sed "s#\$ROOT/bench/##; s#\$ROOT#$root#g; s#\"[^\"]*watrail_seq.vvp\"#\"./watrail_seq.vvp\"#" "$root/bench/$file" > "$file"
done
ln -sf "$root/build/rtl/watrail_seq.vvp" watrail_seq.vvp
status=0
ngspice -b alias1g.sp > alias1g.log 2>&1 || status=$?
cat alias1g.log
if [ "$status" -ne 0 ] || grep -qiE "^error|mismatched|cannot open|failed to" alias1g.log; then
    echo "alias1g: ngspice failed" >&2
    exit 1
fi
python3 "$root/tools/watrail_meas.py" alias alias.txt alias1g.log
