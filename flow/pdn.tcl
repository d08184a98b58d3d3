# a block grid: the platform's TopMetal rings and 75.6 um straps need a core of 54 um a side, and this one is 43 um
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# the last stripe stays 2.7 um inside the east edge: one on the edge crowded the clock pin's Metal3 route
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -pitch {14.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
