source [file join [file dirname [info script]] .. lib powerup.tcl]

set folder $::env(SIGNOFF_DIR)
if {[catch {powerup::analyse [file join $folder powerup_op.txt] [file join $folder powerup.txt]} run]} {
    measure::fail $run
}
set results [dict get $run results]

# a dead bias would settle at once on an operating point without current
foreach result $results {
    if {[dict get $result name] in {unit_lo unit_hi} && [dict get $result final] < 5e-6} {
        measure::fail [format "%s carries %.3f uA at the operating point, so the bias is off" \
            [dict get $result name] [expr {[dict get $result final] * 1e6}]]
    }
}

foreach result $results {
    puts [format "%-13s settled %10.4f uA, band %5.3f uA, ready at %.3f us%s" [dict get $result name] \
        [expr {[dict get $result final] * 1e6}] [expr {[dict get $result tol] * 1e6}] \
        [expr {[dict get $result time] * 1e6}] \
        [expr {[dict get $result settled] ? "" : [format ", not settled at the end of the %.2f us run" [expr {[dict get $run length] * 1e6}]]}]]
}
set all [powerup::latest $results]
set vi [powerup::latest $results vi]
set blocks [powerup::latest $results blocks]
puts "last of every current: [dict get $all name], last of the blocks without vi: [dict get $blocks name]"
puts [format "vi_us = %.4f" [expr {[dict get $vi time] * 1e6}]]
puts [format "blocks_us = %.4f" [expr {[dict get $blocks time] * 1e6}]]
puts [format "ready_us = %.4f" [expr {[dict get $all time] * 1e6}]]
