# sar_ctrl at 10 MHz, with the comparator clock from its clock gate
create_clock -name clk -period 100 [get_ports CLK]

# The gate runs on the inverted CLK, so cmp_clk rises at the falling edge of CLK
create_generated_clock -name cmp_clk -source [get_ports CLK] -divide_by 1 -invert [get_pins cmp_clock_gate/GCLK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host drivers and the analog block's control inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The plates need 45 ns after a switch to settle within 0.25 LSB, so they must have moved within 5 ns of
# the rising CLK that launches them, ahead of the comparator clock in the low half.
set plates [get_ports {dac[*]}]
set_output_delay -clock cmp_clk -max 45 $plates
set_output_delay -clock cmp_clk -min 0 $plates

# The StrongARM's output latch holds the decision from shortly after cmp_clk rises to its next decision.
set_input_delay -clock cmp_clk -max 20 [get_ports CMP]
set_input_delay -clock cmp_clk -min 0 [get_ports CMP]

set controls [get_ports {pd_en bleed pd_rst ramp_sel bypass short_mode CODE[*] VALID PILEUP BUSY}]
set_output_delay -clock clk -max 20 $controls
set_output_delay -clock clk -min 0 $controls

# TRIG, TEST_RAMP and SHORT_SHAPING enter two-stage synchronisers and RST_N only clears the reset
# synchroniser, so each keeps a bound on its wire but has no hold relation to CLK.
set asynchronous [get_ports {RST_N TRIG TEST_RAMP SHORT_SHAPING}]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
