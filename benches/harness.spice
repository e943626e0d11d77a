* Whole-channel harness: analog top, SAR logic in Icarus as RTL, pads for the host's signals
.include $ROOT/benches/harness_core.spice
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
