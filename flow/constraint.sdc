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

# each output passes a gate of the always-on block, about 0.3 ns
set aon_gate 0.3

# PARK: the read bitlines precharge in the low phase, so PARK is low before the CLK fall: a half-cycle path,
# launched at the rise and required the block's gate ahead of the fall
set_output_delay {*}$outside -clock_fall -max $aon_gate [get_ports park]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports park]

# SLP: after SLP falls VGND takes up to 6.3 ns (ss_cold, extracted tile; 4.8 ns at best) to fall below 50 mV, which
# must end before a light wake's first wordline, about 0.8 ns after the next rise; with the block's gate, SLP
# arrives within period + 0.8 - 6.3 - 0.3 = 4.2 ns of the rise that launches it
set slp_arrival [expr {$clk_period + 0.8 - 6.3 - $aon_gate}]
set_output_delay {*}$outside -max [expr {$clk_period - $slp_arrival}] [get_ports slp]
set_output_delay {*}$outside -min 0.0 [get_ports slp]

# LIGHT_N: the clamps' gate drivers are given the last 2 ns before the next rise
set_output_delay {*}$outside -max 2.0 [get_ports light_n]
set_output_delay {*}$outside -min 0.0 [get_ports light_n]

# DS: it only sets the always-on block's latch, whose set path is given 1 ns before the next rise
set_output_delay {*}$outside -max 1.0 [get_ports ds]
set_output_delay {*}$outside -min 0.0 [get_ports ds]

# RDY: the row decoder's enable gate and its input latches' setup take 2 ns ahead of the CLK rise that closes
# the latches. RDY is launched at the fall before that rise, so this is a half-cycle path, timed as such.
set_output_delay {*}$outside -max 2.0 [get_ports rdy]
set_output_delay {*}$outside -min 0.0 [get_ports rdy]
