# routed design with its extracted parasitics, timed at each corner of CORNERS on its own
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
sta::redirect_file_begin $report

sta::report_line "== period [get_property [get_clocks clk] period]"
sta::report_line "== check_setup"
check_setup -verbose

foreach corner $::env(CORNERS) {
  sta::report_line "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  sta::report_line "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# RDY launches at CLK fall into latches that close at the next rise
foreach corner $::env(CORNERS) {
  sta::report_line "== rdy setup $corner"
  report_checks -to [get_ports rdy] -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  sta::report_line "== rdy hold $corner"
  report_checks -to [get_ports rdy] -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}

# PARK launches at CLK rise and must arrive before the fall; SLP within 4.2 ns of the rise
foreach corner $::env(CORNERS) {
  foreach port {park slp} {
    sta::report_line "== $port setup $corner"
    report_checks -to [get_ports $port] -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  }
}

sta::report_line "== end"
sta::redirect_file_end
