# INPUTS
foreach name {CORNER LIBERTY ODB SDC SPEF REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "corner_timing: $name is not set" }
}
foreach name {LIBERTY ODB SDC SPEF} {
  if {![file readable $::env($name)]} { error "corner_timing: cannot read $::env($name)" }
}

# ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# CONSTRAINTS
# The flow goes on past an SDC that leaves ports or endpoints untimed, so this step stops there.
set report $::env(REPORT)
with_output_to_variable units { report_units }
with_output_to_variable problems { set ::constraints_clean [check_setup -verbose] }
set out [open $report w]
puts $out "corner $::env(CORNER)"
puts $out "liberty [file tail $::env(LIBERTY)]"
puts $out [string trim $units]
if {$::constraints_clean} {
  puts $out "check_setup clean"
} else {
  puts $out [string trim $problems]
}
close $out
if {!$::constraints_clean} { error "check_setup: [string trim $problems]" }

# SLACK
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
