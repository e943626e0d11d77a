# Power of a sar_ctrl netlist at the typical Liberty, with the activity of a run
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design sar_ctrl

# The routed block brings its SDC and extracted wires
if {[info exists ::env(LOGIC_SPEF)]} {
    read_sdc $::env(LOGIC_SDC)
    read_spef $::env(LOGIC_SPEF)
    set_propagated_clock [all_clocks]
} else {
    create_clock -name clk -period 100 [get_ports CLK]
}

read_vcd -scope $::env(LOGIC_SCOPE) $::env(LOGIC_VCD)
report_activity_annotation
report_power -digits 6
