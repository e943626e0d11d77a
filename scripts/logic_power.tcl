# Power of the gate netlist at the typical Liberty, with the activity of its own run
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design sar_ctrl
create_clock -name clk -period 100 [get_ports CLK]
read_vcd -scope $::env(LOGIC_SCOPE) $::env(LOGIC_VCD)
report_activity_annotation
report_power -digits 6
