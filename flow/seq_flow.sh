#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_flow.sh  the sequencer through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# Tools and kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS flow"
[[ -f $slow_lib && -f $fast_lib ]] || fail "sky130_fd_sc_hd Liberty not found under $lib_dir"
command -v openroad > /dev/null || fail "openroad not found"

# CI shares the machine, so the flow gets two cores at most.
cores=$(nproc)
(( cores > 2 )) && cores=2

# Fresh work area
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*
design_dir=sky130hd/ppp_seq/base
results=$work/results/$design_dir

# Flow, synthesis to detailed routing
# Yosys's abc hangs under a long TMPDIR.
start=$(date +%s)
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" route > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
[[ -f $results/5_route.odb ]] || fail "no routed database"

# Timing, one corner at a time
for corner in slow fast; do
    lib=$slow_lib
    [[ $corner == fast ]] && lib=$fast_lib
    if ! SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_ODB=$results/5_route.odb \
            SEQ_SDC=$root/flow/ppp_seq.sdc SEQ_RCX=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
            SEQ_REPORT=$work/sta_$corner.rpt \
            openroad -exit -no_init -threads "$cores" "$root/flow/seq_sta.tcl" \
            > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "timing at $corner stopped, see $work/sta_$corner.log"
    fi
done
elapsed=$(( $(date +%s) - start ))

# Figures
python3 "$root/python/flow_report.py" \
    --route "$work/logs/$design_dir/5_2_route.log" \
    --sta slow "$work/sta_slow.rpt" \
    --sta fast "$work/sta_fast.rpt"
echo "# flow and timing took $elapsed s with NUM_CORES $cores"
