package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib powerup.tcl]

# a step that decays with tau from start, about final
proc decay {final step tau start stop {dt 2e-9}} {
    set times {}
    set values {}
    for {set k 0} {$k * $dt <= $stop + 1e-15} {incr k} {
        set t [expr {$k * $dt}]
        lappend times $t
        lappend values [expr {$t < $start ? $final + $step : $final + $step * exp(-($t - $start) / $tau)}]
    }
    return [list $times $values]
}

# powerup.sp files for currents given as {final step tau}, supply from 0 to
# 3.3 V in 10 ns, as wrdata writes them
proc powerup_files {currents {stop 4e-6} {supply_start 0.0}} {
    set dt 10e-9
    set rows {}
    for {set k 0} {$k * $dt <= $stop + 1e-15} {incr k} {
        set t [expr {$k * $dt}]
        set supply [expr {$k == 0 ? $supply_start : 3.3}]
        set row [list $t $supply]
        foreach current $currents {
            lassign $current final step tau
            lappend row $t [expr {$final + $step * exp(-$t / $tau)}]
        }
        lappend rows [join $row]
    }
    set point [list 3.3 3.3]
    foreach current $currents {
        lappend point 3.3 [lindex $current 0]
    }
    return [list [join $point] [join $rows \n]\n]
}

# eight currents in the order of powerup.sp, with vi and the others given
proc eight {vi others {threshold {10e-6 -5e-6 0.1e-6}}} {
    set currents [list $vi]
    foreach name {unit_lo unit_hi mirror_out} {
        lappend currents [dict get $others $name]
    }
    lappend currents $threshold $threshold
    foreach name {input_offset iout_offset} {
        lappend currents [dict get $others $name]
    }
    return $currents
}

proc write_pair {currents args} {
    lassign [powerup_files $currents {*}$args] point run
    return [list [makeFile $point point[incr ::files].txt] [makeFile $run run$::files.txt]]
}

set fast {unit_lo {20e-6 -20e-6 0.1e-6} unit_hi {20e-6 -20e-6 0.1e-6} mirror_out {-20e-6 5e-6 0.1e-6}
    input_offset {60e-6 -10e-6 0.1e-6} iout_offset {100e-6 -10e-6 0.1e-6}}

# ready time of one trace

test ready-exponential {20 uA decaying with 0.2 us reaches 20 nA after 0.2 us ln(1000)} -body {
    lassign [decay 20e-6 -20e-6 0.2e-6 0 3e-6] times values
    set result [powerup::ready $times $values 20e-6 20e-9]
    list [format %.3f [expr {[dict get $result time] * 1e6}]] [dict get $result settled]
} -result {1.382 1}

test ready-either-sign {a deficit and an excess of the same size take the same time} -body {
    lassign [decay 20e-6 -20e-6 0.2e-6 0 3e-6] times low
    lassign [decay 20e-6 20e-6 0.2e-6 0 3e-6] times high
    expr {[dict get [powerup::ready $times $low 20e-6 20e-9] time] == [dict get [powerup::ready $times $high 20e-6 20e-9] time]}
} -result 1

test ready-last-entry {a trace that leaves the band again counts from its last entry} -body {
    lassign [decay 20e-6 -20e-6 0.1e-6 0 3e-6] times values
    set kicked {}
    foreach t $times v $values {
        lappend kicked [expr {$t >= 1.5e-6 && $t < 1.6e-6 ? $v + 50e-9 : $v}]
    }
    set time [dict get [powerup::ready $times $kicked 20e-6 20e-9] time]
    expr {$time > 1.598e-6 && $time <= 1.6e-6}
} -result 1

test ready-never {a trace outside the band at the end reads the whole run and is not settled} -body {
    lassign [decay 20e-6 -20e-6 1e-6 0 3e-6] times values
    set result [powerup::ready $times $values 20e-6 20e-9]
    list [format %.3f [expr {[dict get $result time] * 1e6}]] [dict get $result settled]
} -result {3.000 0}

test ready-band {the band is the one given, not a fixed one} -body {
    lassign [decay 10e-6 -5e-6 0.2e-6 0 3e-6] times values
    list [format %.3f [expr {[dict get [powerup::ready $times $values 10e-6 0.5e-6] time] * 1e6}]] \
        [format %.3f [expr {[dict get [powerup::ready $times $values 10e-6 20e-9] time] * 1e6}]]
} -result {0.461 1.104}

# a whole table against its operating point

test analyse-latest-either-order {the slowest current is found wherever it is in the table} -body {
    set slow $fast
    dict set slow unit_hi {20e-6 -20e-6 0.3e-6}
    set first [powerup::analyse {*}[write_pair [eight {0 5e-6 0.1e-6} $slow]]]
    set slow $fast
    dict set slow iout_offset {100e-6 -40e-6 0.3e-6}
    set last [powerup::analyse {*}[write_pair [eight {0 5e-6 0.1e-6} $slow]]]
    set a [powerup::latest [dict get $first results]]
    set b [powerup::latest [dict get $last results]]
    list [dict get $a name] [format %.2f [expr {[dict get $a time] * 1e6}]] [dict get $b name] [format %.2f [expr {[dict get $b time] * 1e6}]]
} -result {unit_hi 2.07 iout_offset 2.28}

test analyse-groups {vi is judged on its own and with the others} -body {
    set run [powerup::analyse {*}[write_pair [eight {0 5e-6 0.4e-6} $fast]]]
    set results [dict get $run results]
    list [dict get [powerup::latest $results] name] [dict get [powerup::latest $results blocks] name] \
        [format %.2f [expr {[dict get [powerup::latest $results vi] time] * 1e6}]]
} -result {vi_out unit_lo 2.21}

test analyse-threshold-band {the threshold sinks are judged to 0.5 uA} -body {
    set run [powerup::analyse {*}[write_pair [eight {0 5e-6 0.1e-6} $fast {10e-6 -5e-6 0.5e-6}]]]
    set found {}
    foreach result [dict get $run results] {
        if {[dict get $result name] eq "threshold_lo"} {
            lappend found [format %.3f [expr {[dict get $result time] * 1e6}]]
        }
    }
    set found
} -result 1.151

test analyse-missing-point {a missing operating point fails} -body {
    lassign [write_pair [eight {0 5e-6 0.1e-6} $fast]] point run
    powerup::analyse [file join [file dirname $point] nothing.txt] $run
} -returnCodes error -match glob -result {*no data file*}

test analyse-garbled-run {a short line in the run fails} -body {
    lassign [write_pair [eight {0 5e-6 0.1e-6} $fast]] point run
    set handle [open $run a]
    puts $handle "5e-6 3.3 5e-6"
    close $handle
    powerup::analyse $point $run
} -returnCodes error -match glob -result {*columns*}

test analyse-nan {a value that is no number fails} -body {
    lassign [write_pair [eight {0 5e-6 0.1e-6} $fast]] point run
    set handle [open $point w]
    puts $handle "3.3 3.3 3.3 nan [string repeat {3.3 1e-6 } 7]"
    close $handle
    powerup::analyse $point $run
} -returnCodes error -match glob -result {*not a number*}

test analyse-two-points {an operating point file with two rows fails} -body {
    lassign [write_pair [eight {0 5e-6 0.1e-6} $fast]] point run
    set handle [open $point a]
    puts $handle [string repeat {3.3 1e-6 } 9]
    close $handle
    powerup::analyse $point $run
} -returnCodes error -match glob -result {*not one*}

test analyse-supply-from-zero {a run whose supply does not start at zero fails} -body {
    powerup::analyse {*}[write_pair [eight {0 5e-6 0.1e-6} $fast] 4e-6 3.3]
} -returnCodes error -match glob -result {*not from zero*}

test analyse-time-order {a run whose time does not rise fails} -body {
    lassign [write_pair [eight {0 5e-6 0.1e-6} $fast]] point run
    set handle [open $run a]
    puts $handle [join [lrepeat 9 {1e-6 3.3}]]
    close $handle
    powerup::analyse $point $run
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
