# worst slack of the routed block at each library corner, on its own extraction

foreach name {SLOW_LIB_FILES FAST_LIB_FILES ODB SPEF SDC REPORT_DIR} {
  if { ![info exists ::env($name)] } {
    puts "timing: $name is not set"
    exit 1
  }
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

check_setup -verbose > $::env(REPORT_DIR)/check_setup.rpt

set paths $::env(REPORT_DIR)/paths.rpt
close [open $paths w]
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 >> $paths
  report_checks -corner $corner -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $paths
  puts "setup_slack_$corner = [format %.4f [worst_slack -corner $corner -max]]"
  puts "hold_slack_$corner = [format %.4f [worst_slack -corner $corner -min]]"
}
