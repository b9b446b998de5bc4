# ------------------------------------------------------------------------------
# seq_sta.tcl  routed sequencer timing, one corner loaded
# ------------------------------------------------------------------------------
set corner $::env(SEQ_CORNER)
set report $::env(SEQ_REPORT)
set stem   [file rootname $report]

# Design
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Parasitics
# Both corners take the flow's own RC rules, which hold only the nominal set.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $stem.spef
read_spef $stem.spef

# Report sections
proc heading { report title } {
  set out [open $report a]
  puts $out "\n=== $title"
  close $out
}

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(SEQ_LIB)"
close $out

heading $report setup
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 >> $report
heading $report hold
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 >> $report
heading $report checks
check_setup -verbose >> $report
heading $report limits
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Derates as the timer holds them
write_sdc -no_timestamp $stem.sdc
set in [open $stem.sdc r]
set written [split [read $in] "\n"]
close $in
heading $report derate
set out [open $report a]
foreach line $written {
  if { [string match "set_timing_derate*" $line] } {
    puts $out $line
  }
}
puts $out "\n=== end"
close $out
