source $::env(PLATFORM_DIR)/setRC.tcl

# The flow's write_sdc drops set_timing_derate, so every stage takes the derates of the
# project's SDC again here, right after it has read its own SDC.
set file [open $::env(DECIMATOR_SDC)]
foreach line [split [read $file] "\n"] {
    if {[string match "set_timing_derate *" $line]} {
        eval $line
    }
}
close $file
