#!/usr/bin/env bash
# Stock flow of sar_ctrl on sky130hd, then its final timing with one corner loaded at a time
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export SOPULSE_ROOT="$root"
export SOPULSE_SLOW_LIBERTY="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib"
export SOPULSE_FAST_LIBERTY="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib"
export NUM_CORES="${NUM_CORES:-$(nproc)}"

# A fresh work area, so that no report of an earlier run is read
rm -rf "$out/orfs" "$out"/timing_*
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" finish > "$out/orfs.log" 2>&1 || {
    tail -40 "$out/orfs.log"
    echo "flow: the stock flow failed, see $out/orfs.log" >&2
    exit 1
}

results="$out/orfs/results/sky130hd/sar_ctrl/base"
for corner in slow fast; do
    library=SOPULSE_${corner^^}_LIBERTY
    FLOW_RESULTS="$results" FLOW_LIBERTY="${!library}" FLOW_SDC="$root/flow/sar_ctrl.sdc" \
        FLOW_REPORT="$out/timing_$corner.rpt" \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 || {
        tail -20 "$out/timing_$corner.log"
        echo "flow: the final timing at the $corner corner failed" >&2
        exit 1
    }
done
echo "flow: $(( $(date +%s) - start )) s on $NUM_CORES cores"

cd "$root"
python3 -m sopulse.flow "$out"
