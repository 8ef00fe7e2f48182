#!/usr/bin/env bash
# a command bench: the sequencer runs inside the real-number model in Icarus, and the
# model's values come from the block runs of bench/model_params.sh in the same folder
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
: "${SIGNOFF_HEADER:?seqbench: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?seqbench: SIGNOFF_NETLIST is not set}"

# model values
if [ ! -f "$root/bench/model_params.sh" ]; then
    echo "seqbench: $root/bench/model_params.sh is missing, so the model has no values" >&2
    exit 1
fi
rm -f watrail_model.params
status=0
bash "$root/bench/model_params.sh" > model_params.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || [ ! -s watrail_model.params ]; then
    tail -n 20 model_params.log >&2
    echo "seqbench: bench/model_params.sh failed or wrote no watrail_model.params" >&2
    exit 1
fi

# compile and run
if ! iverilog -g2012 -Wall -o watrail_seqbench.vvp "$root/rtl/watrail_seq.sv" \
        "$root/rtl/watrail_model.sv" "$root/tests/rtl/watrail_seqbench.sv" > compile.log 2>&1; then
    cat compile.log >&2
    echo "seqbench: iverilog failed" >&2
    exit 1
fi
status=0
vvp -n watrail_seqbench.vvp > seqbench.log 2>&1 || status=$?
cat seqbench.log
if [ "$status" -ne 0 ] || ! grep -qE "^failures = [0-9]+$" seqbench.log; then
    echo "seqbench: the simulation did not run to its end" >&2
    exit 1
fi
