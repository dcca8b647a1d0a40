source [file join [file dirname [info script]] .. lib measure.tcl]

set tolerance 20e-9

if {[catch {
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) sh_acq.txt] 4]
} message]} {
    puts stderr "sh_acq: $message"
    exit 1
}
set times [measure::column $rows 0]
set current [measure::column $rows 1]
set phase [measure::column $rows 3]

# the track phase after the overload: phi2 rises after 530 ns and falls again
set threshold [expr {[tcl::mathfunc::max {*}$phase] / 2}]
set start ""
foreach edge [measure::crossings $times $phase $threshold rise] {
    if {$edge > 530e-9} {
        set start $edge
        break
    }
}
set stop ""
foreach edge [measure::crossings $times $phase $threshold fall] {
    if {$start ne "" && $edge > $start} {
        set stop $edge
        break
    }
}
if {$start eq "" || $stop eq ""} {
    puts stderr "sh_acq: no complete track phase after the overload"
    exit 1
}

# settled value: mean over the last nanosecond before the hold edge
set window_times {}
set window_values {}
set sum 0.0
set n 0
foreach t $times y $current {
    if {$t >= $start && $t <= $stop - 0.5e-9} {
        lappend window_times $t
        lappend window_values $y
    }
    if {$t >= $stop - 1.5e-9 && $t <= $stop - 0.5e-9} {
        set sum [expr {$sum + $y}]
        incr n
    }
}
if {$n == 0} {
    puts stderr "sh_acq: no samples at the end of the track phase"
    exit 1
}
set final [expr {$sum / $n}]
if {[catch {set settle [measure::settling_time $window_times $window_values $final $tolerance $start]} message]} {
    puts stderr "sh_acq: $message"
    exit 1
}
puts [format "track phase %.2f to %.2f ns, settled output %.3f uA" [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {$final * 1e6}]]
puts [format "acquisition_ns = %.3f" [expr {$settle * 1e9}]]
