source [file join [file dirname [info script]] .. lib measure.tcl]

set full_scale 20e-6
set points 21

if {[catch {
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) sh_core_static.txt] 2]
    set input [measure::column $rows 0]
    set output [measure::column $rows 1]
    if {[llength $input] != $points} {
        error "found [llength $input] sweep points, need $points"
    }
    if {[tcl::mathfunc::min {*}$input] > -$full_scale * 0.99 || [tcl::mathfunc::max {*}$input] < $full_scale * 0.99} {
        error "the sweep does not span full scale of both signs"
    }
    set fit [measure::line_fit $input $output]
} message]} {
    puts stderr "sh_core_static: $message"
    exit 1
}

set slope [dict get $fit slope]
set worst [dict get $fit max_residual]
puts [format "slope %.5f, offset %.3f nA, largest residual %.3f nA" \
    $slope [expr {[dict get $fit offset] * 1e9}] [expr {$worst * 1e9}]]
puts [format "deviation_pct = %.5f" [expr {100 * $worst / $full_scale}]]
puts [format "gain_error_pct = %.4f" [expr {100 * (abs($slope) - 1)}]]
