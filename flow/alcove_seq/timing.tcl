set corner $::env(TIMING_CORNER)

# ROUTED DESIGN, ONE CORNER
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
# extract_parasitics leaves the timer unannotated here, so the SPEF is
# written and read back.
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# CONSTRAINTS AS READ
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts $problems
  puts "check_setup reports unclocked, unconstrained or looping paths"
  exit 1
}

# PATHS
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# SLACK
foreach {check sense} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $sense]]
  puts [format "%s %s_slack_ns = %.4f" $corner $check $slack]
}
