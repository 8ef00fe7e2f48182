#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/watrail_seq_reset.vvp" rtl/watrail_seq.sv tests/rtl/watrail_seq_reset.sv
vvp -n "$out/watrail_seq_reset.vvp" > "$out/watrail_seq_reset.log"

grep '^seq_reset:' "$out/watrail_seq_reset.log" >&2 || true
grep -E '^unknown_outputs = [0-9]+$' "$out/watrail_seq_reset.log" || {
    echo "seqreset: no unknown_outputs line in $out/watrail_seq_reset.log" >&2
    exit 1
}
