foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# PARASITICS
# The kit's extraction rules are nominal only, so the capacitance of the flow's SPEF is scaled
# up at the slow corner and down at the fast one.
set file [open $::env(TIMING_SPEF)]
set spef [read $file]
close $file
if {![regsub {\*C_UNIT 1 PF} $spef "*C_UNIT $::env(TIMING_CAP_SCALE) PF" spef]} {
    error "no '*C_UNIT 1 PF' line in $::env(TIMING_SPEF)"
}
set scaled [file rootname $::env(TIMING_REPORT)].spef
set file [open $scaled w]
puts -nonewline $file $spef
close $file
read_spef $scaled

# REPORTS
set_cmd_units -time ns
set report $::env(TIMING_REPORT)
report_parasitic_annotation > $report
report_checks -path_delay max -fields {slew cap fanout} -format full_clock_expanded >> $report
report_checks -path_delay min -fields {slew cap fanout} -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
