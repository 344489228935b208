#!/usr/bin/env bash
# seq_flow: test_seq through the stock OpenROAD flow on sky130hd, then each Liberty corner timed alone
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/benches/seq_flow
: "${FLOW_HOME:?seq_flow: FLOW_HOME is not set}" "${PDK_ROOT:?seq_flow: PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "seq_flow: $tool is not installed" >&2; exit 1; }
done

run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
    echo "seq_flow: give a run folder, or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
    "$(cd "$FLOW_HOME" && pwd)"/*) echo "seq_flow: the run folder must lie outside FLOW_HOME" >&2; exit 2 ;;
esac

# corners: Liberty and RC rules
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane
export SEQ_ROOT=$root
export SEQ_SLOW_LIB=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
export SEQ_FAST_LIB=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
slow_rcx=$rcx_dir/rules.openrcx.sky130A.max.calibre
fast_rcx=$rcx_dir/rules.openrcx.sky130A.min.calibre
for file in "$SEQ_SLOW_LIB" "$SEQ_FAST_LIB" "$slow_rcx" "$fast_rcx"; do
    [ -f "$file" ] || { echo "seq_flow: no $file" >&2; exit 1; }
done

# stock flow, one thread, everything under the run folder
work=$run/flow
results=$work/results/sky130hd/test_seq/base
logs=$work/logs/sky130hd/test_seq/base
rm -rf "$work"
start=$SECONDS

# The flow's make must not inherit a caller's flags or job server: under a parallel
# make test it found no rule for its own SDC targets and stopped after the floorplan.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
        > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "seq_flow: the flow failed, log in $run/flow.log" >&2
    exit 1
fi
if ! grep -q "read_slang" "$logs/1_1_yosys_canonicalize.log"; then
    echo "seq_flow: synthesis did not read the design through read_slang" >&2
    exit 1
fi
echo "flow took $((SECONDS - start)) s"

# each corner alone on the routed design, wires extracted with the corner's RC rules
time_corner() {
    local corner=$1 lib=$2 rcx=$3
    if ! SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_RCX=$rcx SEQ_ODB=$results/6_final.odb \
            SEQ_SDC=$here/constraint.sdc SEQ_SPEF=$run/test_seq_$corner.spef \
            openroad -no_init -no_splash -threads 1 -exit "$here/corner_timing.tcl" \
            > "$run/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$run/timing_$corner.rpt" >&2
        echo "seq_flow: timing at $corner failed" >&2
        exit 1
    fi
}
time_corner slow "$SEQ_SLOW_LIB" "$slow_rcx"
time_corner fast "$SEQ_FAST_LIB" "$fast_rcx"

cd "$root"
python3 -m rxfe.seq_flow --route "$logs/5_2_route.json" --finish "$logs/6_report.json" \
    "$run/timing_slow.rpt" "$run/timing_fast.rpt"
