#!/usr/bin/env bash
# a command bench, because the model runs in Icarus beside its own transistor run and
# takes its values from block runs at the same corner
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"

bash "$root/bench/model_params.sh"
python3 "$root/tools/watrail_params.py" flatness watrail_model.params

# model on the rail's and the ground rail's tones
iverilog -g2012 -o model_tb.vvp "$root/bench/model_tb.sv" "$root/rtl/watrail_model.sv" "$root/rtl/watrail_seq.sv"
status=0
vvp -n model_tb.vvp +vrail="$SIGNOFF_VRAIL" +tone=400e6 +vgrail="$SIGNOFF_VGRAIL" +ground_amplitude=0.05 \
    +ground_tone=200.25e6 +ck_frequency=0.99975e6 > model_tb.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qiE "fatal|error" model_tb.log; then
    cat model_tb.log >&2
    echo "model: the model run failed" >&2
    exit 1
fi

# transistors on the same tones
sed "s#\$ROOT/bench/##; s#\$ROOT#$root#g" "$root/bench/model_alias.sp" > model_alias.sp
sed "s#\"[^\"]*watrail_seq.vvp\"#\"./watrail_seq.vvp\"#; s#\$ROOT#$root#g" "$root/bench/watrail_wake.inc" > watrail_wake.inc
ln -sf "$root/build/rtl/watrail_seq.vvp" watrail_seq.vvp
status=0
ngspice -b model_alias.sp > model_alias.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qiE "^error|mismatched|cannot open|failed to|timestep too small" model_alias.log; then
    echo "model: the transistor run failed, see $PWD/model_alias.log" >&2
    exit 1
fi

python3 "$root/tools/watrail_meas.py" agreement alias_model.txt alias_transistors.txt \
    --ground alias_model_ground.txt alias_transistors_ground.txt --ground-tone 300e3
