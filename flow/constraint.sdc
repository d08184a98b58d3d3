source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the chip's logic drives every input through a buffer; the outputs each drive one gating buffer and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# SLEEP, DEEP and RST_N: launched at CLK rise by the chip's logic, its clock-to-output and logic at most 2 ns,
# a lone flop's clock-to-output at least 0.1 ns
set_input_delay {*}$outside -max 2.0 [get_ports {sleep deep rst_n}]
set_input_delay {*}$outside -min 0.1 [get_ports {sleep deep rst_n}]

# SLP, PARK and LIGHT_N: the gating buffers and footers are given the last 2 ns before the next rise
set_output_delay {*}$outside -max 2.0 [get_ports {slp park light_n}]
set_output_delay {*}$outside -min 0.0 [get_ports {slp park light_n}]

# RDY: the row decoder's enable gate and its input latches' setup take 2 ns ahead of the CLK rise that closes
# the latches. RDY is launched at the fall before that rise, so this is a half-cycle path, timed as such.
set_output_delay {*}$outside -max 2.0 [get_ports rdy]
set_output_delay {*}$outside -min 0.0 [get_ports rdy]
