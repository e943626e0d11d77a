#!/usr/bin/env bash
# Icarus run of the sar_ctrl bench; prints failures and unknown_outputs
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s sar_ctrl_tb -o "$out/sar_ctrl_tb.vvp" \
    benches/logic/sar_ctrl_tb.sv rtl/sar_ctrl.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$out/sar_ctrl_tb.vvp" | tee "$out/vvp.log"
grep -q '^failures = ' "$out/vvp.log"
grep -q '^unknown_outputs = ' "$out/vvp.log"
