# One corner a session, so that no clock latency mixes the slow and fast libraries.
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set report $::env(FLOW_REPORT)
set stem [file rootname $report]

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The figures keep the 5% derate whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
# Extraction fills the database only, so the timer gets the result through a SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $stem.spef
read_spef $stem.spef

# The clock tree's dummy loads drive no net, so only a driver with a net counts.
report_parasitic_annotation -report_unannotated > $stem.annotation.rpt
set missing 0
set handle [open $stem.annotation.rpt]
foreach line [split [read $handle] "\n"] {
  set pin [string trim $line]
  if { $pin eq "" || [string match "Found *" $pin] } {
    continue
  }
  if { [[get_pins $pin] net] ne "NULL" } {
    incr missing
  }
}
close $handle

# CHECKS AND PATHS
check_setup -verbose > $stem.check_setup.rpt
report_check_types -violators > $stem.violators.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $stem.paths.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $stem.paths.rpt

# SUMMARY
# Written last, so that a session that stops early leaves no summary.
report_worst_slack -max -digits 4 > $report.part
report_worst_slack -min -digits 4 >> $report.part
set handle [open $report.part a]
puts $handle "unannotated loaded drivers $missing"
close $handle
file rename -force $report.part $report
