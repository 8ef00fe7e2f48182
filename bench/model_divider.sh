#!/usr/bin/env bash
# A command bench: the model's divider ratios at this corner from the parameter script's AC
# deck alone, so that the row on the model's flatness, which the C2 fault must move, runs in
# seconds where the whole model bench takes minutes.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
bash "$root/bench/model_params.sh" divider
