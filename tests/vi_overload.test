package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib measure.tcl]

proc run_post {files} {
    set folder [makeDirectory overload[incr ::runs]]
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $::root bench post vi_overload.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $failed $output]
}

proc figure {output} {
    if {![regexp -line {^error_na = (\S+)$} $output -> value]} {
        error "no error_na in: $output"
    }
    return $value
}

# phi2 tracks from 32 to 56.5 ns of every 50 ns period, with 0.4 ns edges
proc phase {t} {
    set local [expr {fmod($t * 1e9, 50.0)}]
    if {$local >= 32.0 && $local < 32.4} {
        return [expr {3.0 * ($local - 32.0) / 0.4}]
    }
    if {$local >= 6.5 && $local < 6.9} {
        return [expr {3.0 * (6.9 - $local) / 0.4}]
    }
    if {$local >= 32.4 || $local < 6.5} {
        return 3.0
    }
    return 0.0
}

# Overload from 107.5 to 258.5 ns with 1 ns edges, after the hold edges at
# 106.5 and 256.5 ns. The output sits errors {e1 e2 e3} away from -2 uA in
# the three periods after the return.
proc run_file {overload errors {back 257.5}} {
    set lines {}
    for {set step 0} {$step <= 4560} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set ns [expr {$step * 0.1}]
        if {$ns < 107.5 || $ns >= $back + 1.0} {
            set input 0.95
        } elseif {$ns < 108.5} {
            set input [expr {0.95 + ($overload - 0.95) * ($ns - 107.5)}]
        } elseif {$ns < $back} {
            set input $overload
        } else {
            set input [expr {$overload + (0.95 - $overload) * ($ns - $back)}]
        }
        set output -2e-6
        if {$ns >= 108.5 && $ns < $back + 1.0} {
            set output [expr {$overload < 0.95 ? -35e-6 : 30e-6}]
        } elseif {$ns >= $back + 1.0 && [llength $errors]} {
            set period [expr {int(floor(($ns - 256.5) / 50.0))}]
            if {$period < [llength $errors]} {
                set output [expr {-2e-6 + [lindex $errors $period] * 1e-9}]
            }
        }
        lappend lines "$t $output $t [phase $t] $t $input"
    }
    return [join $lines \n]\n
}

proc runs {low high} {
    return [list vi_overload_quiet.txt [run_file 0.95 {}] \
        vi_overload_low.txt [run_file 0.0 $low] vi_overload_high.txt [run_file 2.0 $high]]
}

# interpolation and hold edges

test hold-edges-at-falls {every complete track phase gives its fall, not its rise} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 1200} {incr step} {
        lappend times [expr {$step * 0.1e-9}]
        lappend values [phase [expr {$step * 0.1e-9}]]
    }
    lmap edge [measure::hold_edges $times $values 1.5] {format %.1f [expr {$edge * 1e9}]}
} -result {56.5 106.5}

# samples against the reference

test sample-errors-known {three samples read their own period, with sign} -body {
    set times {}
    set run {}
    set quiet {}
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend times $t
        lappend quiet 1e-6
        lappend run [expr {$step < 100 ? 5e-6 : ($step < 200 ? 1.3e-6 : ($step < 300 ? 0.8e-6 : 1.05e-6))}]
    }
    set edges {100e-9 200e-9 300e-9 400e-9}
    set rows [measure::sample_errors [dict create times $times values $run edges $edges] \
        [dict create times $times values $quiet edges $edges] 150e-9 3 1e-9 1e-9]
    lmap row $rows {format %.0f [expr {[lindex $row 3] * 1e9}]}
} -result {300 -200 50}

test sample-errors-too-few {fewer hold edges than samples fail} -body {
    set data [dict create times {0 1e-7 2e-7} values {0 0 0} edges {1.5e-7}]
    measure::sample_errors $data $data 0 3 1e-9 1e-9
} -returnCodes error -match glob -result {*1 hold edges*not 3*}

test sample-errors-edges-apart {a reference that holds elsewhere fails} -body {
    set times {0 1e-7 2e-7}
    measure::sample_errors [dict create times $times values {0 0 0} edges {1.5e-7}] \
        [dict create times $times values {0 0 0} edges {1.6e-7}] 0 1 1e-9 1e-9
} -returnCodes error -match glob -result {*no hold edge*}

# post script

test post-worst-either-order {the largest error is found in either run} -body {
    set first [run_post [runs {40 20 10} {-25 -5 0}]]
    set second [run_post [runs {-25 -5 0} {10 20 40}]]
    list [lindex $first 0] [figure [lindex $first 1]] [lindex $second 0] [figure [lindex $second 1]]
} -result {0 40.00 0 40.00}

test post-negative-error {a negative error counts by its size} -body {
    figure [lindex [run_post [runs {10 5 0} {-60 -5 0}]] 1]
} -result 60.00

test post-late-sample {the third sample after the return is judged, not a later one} -body {
    figure [lindex [run_post [runs {0 0 35 500} {0 0 0}]] 1]
} -result 35.00

test post-missing {a missing run fails} -body {
    set files [runs {0 0 0} {0 0 0}]
    lindex [run_post [lrange $files 0 3]] 0
} -result 1

test post-garbled {a line that is not a number fails} -body {
    set files [runs {0 0 0} {0 0 0}]
    lset files 3 "[lindex $files 3]1e-7 nan 1e-7 0 1e-7 0\n"
    lindex [run_post $files] 0
} -result 1

test post-late-return {an input that returns 3 ns after the hold edge fails} -body {
    set files [runs {0 0 0} {0 0 0}]
    lset files 3 [run_file 0.0 {0 0 0} 259.0]
    run_post $files
} -match glob -result {1 *returns*after the hold edge*}

cleanupTests
