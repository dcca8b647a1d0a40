source [file join [file dirname [info script]] .. lib stage.tcl]

if {[catch {set result [stage::recovery $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]} message]} {
    puts stderr "recovery: $message"
    exit 1
}
puts [join [dict get $result lines] \n]
puts [format "overrange_na = %.2f" [dict get $result overrange_na]]
puts [format "threshold_na = %.2f" [dict get $result threshold_na]]
