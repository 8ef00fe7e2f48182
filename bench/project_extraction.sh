#!/usr/bin/env bash
# Runs a plain deck with every drawn block on the project's own extraction. signoff
# refuses the sampler's (signoff/pending), so this command bench stands in for the
# figures that the sampler's plate terms move.
set -euo pipefail
root=$PWD
deck=$1
cd "$SIGNOFF_DIR"

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
python3 - "$SIGNOFF_NETLIST" "$root" > project_cells.spice <<'PYTHON'
import re
import sys
from pathlib import Path

text, root = Path(sys.argv[1]).read_text(), Path(sys.argv[2])
for cell in re.findall(r"(?mi)^\.subckt\s+(\S+)", text):
    own = root / "build" / "layout" / cell / f"{cell}.extracted.spice"
    if own.is_file():
        pattern = rf"(?msi)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n"
        text, count = re.subn(pattern, lambda _: own.read_text(), text)
        if count != 1:
            sys.exit(f"project_extraction: {cell} is defined {count} times in the netlist")
        print(f"* {cell}: {own.relative_to(root)}", file=sys.stderr)
print(text)
PYTHON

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
