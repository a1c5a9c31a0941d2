set corner $::env(CORNER)
set out $::env(OUT)
file mkdir $out

# DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# CHECKS
# check_setup prints nothing when every register is clocked and every endpoint constrained.
with_output_to_variable setup_text { check_setup -verbose }
set setup_issues [llength [lsearch -all -inline -not [split [string trim $setup_text] "\n"] ""]]

with_output_to_variable electrical_text {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
set electrical [regexp -all {\(VIOLATED\)} $electrical_text]

# A corner without a timed path would report an infinite slack.
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
if { abs($setup_slack) > 1e3 || abs($hold_slack) > 1e3 } {
  error "no constrained path at the $corner corner"
}

# REPORT
set report [open $out/$corner.rpt w]
puts $report "corner $corner, $::env(LIBERTY), $::env(RCX_RULES)\n"
puts $report "check_setup:\n$setup_text"
puts $report "electrical:\n$electrical_text"
close $report
report_checks -path_delay max -group_path_count 5 -format end >> $out/$corner.rpt
report_checks -path_delay min -group_path_count 5 -format end >> $out/$corner.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $out/$corner.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $out/$corner.rpt
report_clock_skew >> $out/$corner.rpt

set figures [open $out/$corner.figures w]
puts $figures "setup_slack_ns [format %.4f $setup_slack]"
puts $figures "hold_slack_ns [format %.4f $hold_slack]"
puts $figures "setup_issues $setup_issues"
puts $figures "electrical $electrical"
close $figures
