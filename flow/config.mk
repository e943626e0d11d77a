# sar_ctrl on sky130hd; SOPULSE_ROOT and the Liberty paths come from flow/run.sh
export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SOPULSE_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(SOPULSE_ROOT)/flow/sar_ctrl.sdc

# The RTL is read with slang, as for the power bench's netlist
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners (ss 100 C 1.60 V, ff -40 C 1.95 V), which bracket 1.7 to 1.9 V and -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SOPULSE_SLOW_LIBERTY)
export FAST_LIB_FILES = $(SOPULSE_FAST_LIBERTY)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The tree has about 60 sinks at 10 MHz, so small drivers serve. With the default list the tree was built
# from clkbuf_16 and drew about as much as all the registers together.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
