source [file join [file dirname [info script]] .. lib measure.tcl]

set gain [lindex [measure::column [measure::run_table vi_noise_gain.txt 2] 1] 0]
set listing [measure::run_sources vi_noise_parts.txt]

# the s/h output holds the s/h's own noise too, so the figure and the
# ranking come from the per-source sums of the transconductor's devices
set closure [expr {[dict get $listing sum] / [dict get $listing total]}]
if {$gain < 0.5 || $gain > 2} {
    measure::fail "s/h current gain $gain out of range"
}
set power 0.0
set ranking {}
foreach row [dict get $listing devices] {
    lassign $row device rms
    if {[string match xvi.* $device]} {
        set power [expr {$power + $rms * $rms}]
        lappend ranking $row
    }
}
set vi [expr {sqrt($power) / $gain}]
puts [format "sources sum to %.4f of the total, s/h current gain %.4f" $closure $gain]
foreach row [lrange $ranking 0 5] {
    lassign $row device rms
    puts [format "%-24s %6.2f nA %5.1f %%" $device [expr {$rms / $gain * 1e9}] [expr {100 * $rms * $rms / $power}]]
}
puts [format "input_na = %.2f" [expr {$vi * 1e9}]]
