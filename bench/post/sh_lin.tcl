source [file join [file dirname [info script]] .. lib measure.tcl]

set frequency 1e6
set count 40
set full_scale 20e-6

if {[catch {
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) sh_lin.txt] 4]
} message]} {
    puts stderr "sh_lin: $message"
    exit 1
}
set times [measure::column $rows 0]
set current [measure::column $rows 1]
set phase [measure::column $rows 3]

# phi1 falls at the end of each hold phase
set falls [measure::crossings $times $phase [expr {[tcl::mathfunc::max {*}$phase] / 2}] fall]
if {[llength $falls] < $count} {
    puts stderr "sh_lin: found [llength $falls] hold phases, need $count"
    exit 1
}

# each sample is read 1 ns before phi1 falls, late in the hold phase
set instants {}
set samples {}
set i 0
foreach edge [lrange $falls end-[expr {$count - 1}] end] {
    set instant [expr {$edge - 1e-9}]
    while {$i < [llength $times] - 1 && [lindex $times $i+1] < $instant} {
        incr i
    }
    set ta [lindex $times $i]
    set tb [lindex $times $i+1]
    set ya [lindex $current $i]
    set yb [lindex $current $i+1]
    lappend instants $instant
    lappend samples [expr {$ya + ($yb - $ya) * ($instant - $ta) / ($tb - $ta)}]
}

if {[catch {set fit [measure::sine_fit $instants $samples $frequency]} message]} {
    puts stderr "sh_lin: $message"
    exit 1
}
set worst [dict get $fit max_residual]
puts [format "held samples: %d, amplitude %.3f uA, offset %.3f uA, largest residual %.2f nA" \
    $count [expr {[dict get $fit amplitude] * 1e6}] [expr {[dict get $fit offset] * 1e6}] [expr {$worst * 1e9}]]
puts [format "deviation_pct = %.4f" [expr {100 * $worst / $full_scale}]]
