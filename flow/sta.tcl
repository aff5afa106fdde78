#---------------------------------------------------------------
# sta.tcl               routed trim register at one Liberty corner
#---------------------------------------------------------------
foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

#---------------------------------------------------------------
# design and parasitics
#---------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

#---------------------------------------------------------------
# reports
#---------------------------------------------------------------
sta::redirect_string_begin
check_setup -verbose
set holes [sta::redirect_string_end]
puts -nonewline $holes

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures, read by benches/flow.py
puts [format "corner = %s" $::env(FLOW_CORNER)]
puts [format "constraint_warnings = %d" [regexp -all -line {^Warning} $holes]]
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
