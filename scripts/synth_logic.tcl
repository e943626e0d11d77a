# sar_ctrl onto sky130_fd_sc_hd at the typical Liberty, for the power bench's gate-level run
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl
synth -top sar_ctrl -flatten
dfflibmap -liberty $liberty

# Power-domain cells and probe cells are left out, as in the stock flow
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
