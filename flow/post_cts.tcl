# SDC_FILE is no longer set at this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
