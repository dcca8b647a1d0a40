source [file join [file dirname [info script]] .. lib measure.tcl]

# worst phase margin over the input levels and the hold phase
set paths [lmap case {low mid high hold} {file join $::env(SIGNOFF_DIR) sh_loop_$case.txt}]
if {[catch {set result [measure::worst_margin $paths]} message]} {
    puts stderr "sh_loop: $message"
    exit 1
}
puts [join [dict get $result lines] \n]
puts [format "phase_margin_deg = %.2f" [dict get $result pm_deg]]
