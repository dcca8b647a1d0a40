source [file join [file dirname [info script]] .. lib measure.tcl]

# each file holds time, output current, phi2 and the input source
proc read_run {name} {
    set rows [measure::run_table vi_overload_$name.txt 6]
    set times [measure::column $rows 0]
    set phase [measure::column $rows 3]
    set threshold [expr {[tcl::mathfunc::max {*}$phase] / 2}]
    if {$threshold < 1.0} {
        measure::fail "phi2 of the $name run never rises above 2 V"
    }
    if {[catch {measure::hold_edges $times $phase $threshold} edges]} {
        measure::fail $edges
    }
    return [dict create times $times values [measure::column $rows 1] edges $edges input [measure::column $rows 5]]
}

set quiet [read_run quiet]
set level [lindex [dict get $quiet input] 0]
set spread [expr {[tcl::mathfunc::max {*}[dict get $quiet input]] - [tcl::mathfunc::min {*}[dict get $quiet input]]}]
if {$spread > 1e-3} {
    measure::fail [format "the input of the reference run moves by %.1f mV" [expr {$spread * 1e3}]]
}

set worst 0.0
foreach name {low high} {
    set run [read_run $name]
    set times [dict get $run times]
    set input [dict get $run input]
    set overload [expr {$name eq "low" ? [tcl::mathfunc::min {*}$input] : [tcl::mathfunc::max {*}$input]}]
    if {abs($overload - $level) < 0.9} {
        measure::fail [format "the $name run reaches %.3f V, less than 0.9 V from the final %.3f V" $overload $level]
    }
    if {abs([lindex $input 0] - $level) > 1e-3 || abs([lindex $input end] - $level) > 1e-3} {
        measure::fail "the $name run does not start and end at the level of the reference run"
    }

    # the overload begins and ends halfway through its edges
    set middle [expr {($overload + $level) / 2}]
    set begin [measure::crossings $times $input $middle [expr {$name eq "low" ? "fall" : "rise"}]]
    set end [measure::crossings $times $input $middle [expr {$name eq "low" ? "rise" : "fall"}]]
    if {[llength $begin] != 1 || [llength $end] != 1} {
        measure::fail "the input of the $name run leaves its level [llength $begin] times and returns [llength $end] times, not once"
    }
    set held {}
    set before ""
    foreach edge [dict get $run edges] {
        if {$edge > $begin && $edge < $end} {
            lappend held $edge
        }
        if {$edge < $end} {
            set before $edge
        }
    }
    if {[llength $held] != 3} {
        measure::fail "S/H1 holds [llength $held] samples of the $name overload, not 3"
    }
    set lag [expr {$end - $before}]
    if {$lag < 1.0e-9 || $lag > 2.0e-9} {
        measure::fail [format "the $name input returns %.2f ns after the hold edge, not 1 to 2 ns" [expr {$lag * 1e9}]]
    }

    if {[catch {measure::sample_errors $run $quiet $end 3 1e-9 1e-9} samples]} {
        measure::fail $samples
    }
    foreach sample $samples {
        lassign $sample edge value base difference
        puts [format "%-4s overload, hold edge at %7.2f ns: %9.4f uA against %9.4f uA, error %8.2f nA" \
            $name [expr {$edge * 1e9}] [expr {$value * 1e6}] [expr {$base * 1e6}] [expr {$difference * 1e9}]]
        set worst [expr {max($worst, abs($difference))}]
    }
}
puts [format "error_na = %.2f" [expr {$worst * 1e9}]]
