# Power of the routed logic at the default activity and at a simulation's, run by `make run` after finish
foreach name {ACTIVITY_VCD ACTIVITY_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "activity.tcl needs $name"
  }
}

# the design as the final report loads it
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report_file $::env(REPORTS_DIR)/6_activity.rpt
close [open $report_file w]

proc power_section {title} {
  set report [open $::report_file a]
  puts $report "=========================================================================="
  puts $report "$title report_power"
  puts $report "--------------------------------------------------------------------------"
  puts $report "Corner: typ"
  close $report
  report_power -corner typ -digits 4 >> $::report_file
}

power_section default

# read_vcd and the annotation summary print to the console alone
sta::redirect_file_append_begin $report_file
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated
sta::redirect_file_end

power_section vcd
