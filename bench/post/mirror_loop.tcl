source [file join [file dirname [info script]] .. lib measure.tcl]

# worst phase margin over the three input levels
set paths [lmap level {-20u 0 20u} {file join $::env(SIGNOFF_DIR) mirror_loop_$level.txt}]
if {[catch {set result [measure::worst_margin $paths]} message]} {
    puts stderr "mirror_loop: $message"
    exit 1
}
puts [join [dict get $result lines] \n]
puts [format "phase_margin_deg = %.2f" [dict get $result pm_deg]]
