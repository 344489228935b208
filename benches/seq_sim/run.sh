#!/usr/bin/env bash
# seq_sim: the sequencer bench around the model in Icarus, run in SIGNOFF_DIR or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "seq_sim: $tool is not installed" >&2; exit 1; }
done

run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
    echo "seq_sim: give a run folder, or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$run"
cd "$run"

params=$root/tests/cases/model_params_tt.txt
[ -f "$params" ] || { echo "seq_sim: no $params" >&2; exit 1; }

iverilog -g2012 -o seq_sim.vvp -DPARAMS_FILE="\"$params\"" \
    "$root/rtl/test_seq.sv" "$root/model/rxfe_model.sv" "$root/benches/seq_sim/test_seq_tb.sv"

status=0
vvp -n seq_sim.vvp > seq_sim.out 2>&1 || status=$?
cat seq_sim.out
if [ "$status" -ne 0 ]; then
    echo "seq_sim: vvp exited with status $status" >&2
    exit 1
fi
for figure in failures unknown_outputs; do
    if [ "$(grep -c -E "^$figure = [0-9]+$" seq_sim.out)" -ne 1 ]; then
        echo "seq_sim: the bench printed no single $figure line" >&2
        exit 1
    fi
done
