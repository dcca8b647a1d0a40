package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib stage.tcl]

# a residue trace as first_stage.spice and wrdata would give it
proc residue_trace {name gain {drop {}}} {
    set lines {}
    set levels $stage::levels
    for {set step 0} {$step <= 5600} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set sample [expr {int(($t - $stage::first - 27e-9) / $stage::period) + 1}]
        set level [expr {$sample >= 3 && $sample <= 10 ? [lindex $levels $sample-3] : 0.0}]
        set d [expr {($level > -5e-6) + ($level > 5e-6)}]
        set residue [expr {2 * $gain * $level - 20e-6 * ($d - 1)}]
        set lo [expr {$d >= 1 ? 3.3 : 0.0}]
        set hi [expr {$d >= 2 ? 3.3 : 0.0}]
        if {$step ne $drop} {
            lappend lines "$t $residue $t $lo $t $hi"
        } else {
            lappend lines "$t $residue $t"
        }
    }
    return [makeFile [join $lines \n] $name]
}

test gain-exact {a residue of slope 2 reads no gain error} -body {
    expr {abs([stage::gain_error [residue_trace exact.txt 1.0] 3.3]) < 1e-6}
} -result 1

test gain-sign {a low and a high gain read with their signs} -body {
    list [format %.3f [stage::gain_error [residue_trace low.txt 0.995] 3.3]] [format %.3f [stage::gain_error [residue_trace high.txt 1.002] 3.3]]
} -result {-0.500 0.200}

test gain-garbled {a short line fails} -body {
    stage::gain_error [residue_trace broken.txt 1.0 100] 3.3
} -returnCodes error -match glob -result {*columns*}

test gain-short-run {a run that stops early fails} -body {
    set path [makeFile "0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0" short.txt]
    stage::gain_error $path 3.3
} -returnCodes error -match glob -result {*does not reach*}

# recovery.sp traces from a first stage with thresholds at lower and upper
# (s/h1 input), residue 2 x - step (d - 1) and decisions d = (x > lower) +
# (x > upper). levels maps a sample to its input, errors a sample to an error
# added to its residue, and decisions a sample to a forced decision.
proc recovery_trace {path levels lower upper end {errors {}} {decisions {}} {step 20e-6} {drop {}}} {
    set lines {}
    set last [expr {int(round($end / 0.1e-9))}]
    for {set index 0} {$index <= $last} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set k [expr {int(floor(($t - $stage::first - 28e-9) / $stage::period)) + 1}]
        set x [expr {[dict exists $levels $k] ? [dict get $levels $k] : 0.0}]
        set d [expr {($x > $lower) + ($x > $upper)}]
        if {[dict exists $decisions $k]} {
            set d [dict get $decisions $k]
        }
        set residue [expr {2 * $x - $step * ($d - 1)}]
        if {[dict exists $errors $k]} {
            set residue [expr {$residue + [dict get $errors $k]}]
        }
        set lo [expr {$d >= 1 ? 3.3 : 0.0}]
        set hi [expr {$d >= 2 ? 3.3 : 0.0}]
        if {$index == $drop} {
            lappend lines "$t $residue $t $lo $t $hi"
        } else {
            lappend lines "$t $residue $t $lo $t $hi $t $x"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# a run folder as recovery.sp leaves it: six bisection runs, then the
# sequence around the middle of each bracket with near of 0.1 uA
proc recovery_folder {name lower upper args} {
    set folder [makeDirectory $name]
    set bracket(lower) {-8e-6 -2e-6}
    set bracket(upper) {2e-6 8e-6}
    for {set run 1} {$run <= 6} {incr run} {
        foreach side {lower upper} {
            lassign $bracket($side) low high
            set trial($side) [expr {($low + $high) / 2}]
        }
        recovery_trace [file join $folder search_$run.txt] \
            [dict create 3 $trial(lower) 4 $trial(lower) 5 $trial(upper) 6 $trial(upper)] $lower $upper 335.5e-9
        lassign $bracket(lower) low high
        set bracket(lower) [expr {$trial(lower) > $lower ? [list $low $trial(lower)] : [list $trial(lower) $high]}]
        lassign $bracket(upper) low high
        set bracket(upper) [expr {$trial(upper) > $upper ? [list $low $trial(upper)] : [list $trial(upper) $high]}]
    }
    set edge_lo [expr {([lindex $bracket(lower) 0] + [lindex $bracket(lower) 1]) / 2}]
    set edge_hi [expr {([lindex $bracket(upper) 0] + [lindex $bracket(upper) 1]) / 2}]
    set near 0.1e-6
    set levels [dict create 3 40e-6 4 [expr {$edge_lo - $near}] 5 [expr {$edge_lo - $near}] 6 -40e-6 \
        7 [expr {$edge_hi + $near}] 8 [expr {$edge_hi + $near}] 9 20e-6 10 [expr {$edge_lo + $near}] \
        11 [expr {$edge_lo + $near}] 12 -20e-6 13 [expr {$edge_hi - $near}] 14 [expr {$edge_hi - $near}]]
    recovery_trace [file join $folder recovery.txt] $levels $lower $upper 735.5e-9 {*}$args
    return $folder
}

proc recovery_figures {folder} {
    set result [stage::recovery $folder 3.3]
    list [format %.1f [dict get $result overrange_na]] [format %.1f [dict get $result threshold_na]]
}

test recovery-exact {repeats that agree read no error, and the thresholds are found} -body {
    set folder [recovery_folder exact -4.47e-6 5.23e-6]
    set result [stage::recovery $folder 3.3]
    list [recovery_figures $folder] [lrange [dict get $result lines] 0 1]
} -result {{0.0 0.0} {{lower threshold between -4.531 and -4.437 uA at the s/h1 input, 6 trials} {upper threshold between 5.187 and 5.281 uA at the s/h1 input, 6 trials}}}

test recovery-late {errors of 30 nA after the overrange and -50 nA after the step read as such} -body {
    recovery_figures [recovery_folder late -4.47e-6 5.23e-6 {7 30e-9 13 -50e-9}]
} -result {30.0 50.0}

test recovery-late-step {an error after a full-scale step counts for the threshold row alone} -body {
    recovery_figures [recovery_folder late_step -4.47e-6 5.23e-6 {10 -12e-9}]
} -result {0.0 12.0}

test recovery-other-decision {a test sample that decides the other way, with its dac step, is right} -body {
    recovery_figures [recovery_folder other -4.47e-6 5.23e-6 {} {4 1 13 2}]
} -result {0.0 0.0}

test recovery-other-decision-wrong {the other decision without its dac step is 20 uA off} -body {
    recovery_figures [recovery_folder wrong -4.47e-6 5.23e-6 {4 -20e-6} {4 1}]
} -result {20000.0 20000.0}

test recovery-step-sign {a dac that steps the wrong way fails} -body {
    recovery_figures [recovery_folder sign -4.47e-6 5.23e-6 {} {} -20e-6]
} -returnCodes error -match glob -result {*dac step of -20.00 uA*}

test recovery-out-of-bracket {a threshold outside the search range fails} -body {
    recovery_figures [recovery_folder outside -8.5e-6 5.23e-6]
} -returnCodes error -match glob -result {*lower threshold decided*}

test recovery-not-straddled {repeats on one side of a threshold fail} -body {
    recovery_figures [recovery_folder one_side -4.47e-6 5.23e-6 {} {11 0}]
} -returnCodes error -match glob -result {*repeats around the lower threshold both read decision 0*}

test recovery-far-level {a level further than 0.15 uA from its threshold fails} -body {
    set folder [recovery_folder far -4.47e-6 5.23e-6]
    recovery_trace [file join $folder recovery.txt] [dict create 3 40e-6 4 -4.7e-6 5 -4.7e-6 6 -40e-6 \
        7 5.33e-6 8 5.33e-6 9 20e-6 10 -4.38e-6 11 -4.38e-6 12 -20e-6 13 5.13e-6 14 5.13e-6] -4.47e-6 5.23e-6 735.5e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*sample 4 *not within 0.15 uA below the lower threshold*}

test recovery-no-overrange {a sequence without twice full scale fails} -body {
    set folder [recovery_folder small -4.47e-6 5.23e-6]
    recovery_trace [file join $folder recovery.txt] [dict create 3 20e-6 4 -4.58e-6 5 -4.58e-6 6 -40e-6 \
        7 5.33e-6 8 5.33e-6 9 20e-6 10 -4.38e-6 11 -4.38e-6 12 -20e-6 13 5.13e-6 14 5.13e-6] -4.47e-6 5.23e-6 735.5e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*sample 3 * holds 20.000 uA, not 40 uA*}

test recovery-undecided {a comparator output between the rails fails} -body {
    set folder [recovery_folder undecided -4.47e-6 5.23e-6]
    set path [file join $folder recovery.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set index [expr {int(round(($stage::first + 7 * $stage::period + 23e-9) / 0.1e-9))}]
    foreach row [list [expr {$index - 1}] $index [expr {$index + 1}]] {
        set fields [lindex $lines $row]
        lset fields 5 1.6
        lset lines $row $fields
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    recovery_figures $folder
} -returnCodes error -match glob -result {*hi at 1.60 V in sample 7*not decided*}

test recovery-short-run {a sequence that stops early fails} -body {
    set folder [recovery_folder short -4.47e-6 5.23e-6]
    recovery_trace [file join $folder recovery.txt] {3 40e-6} -4.47e-6 5.23e-6 600e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*does not reach*}

test recovery-garbled {a short line fails} -body {
    set folder [recovery_folder garbled -4.47e-6 5.23e-6]
    recovery_trace [file join $folder recovery.txt] {3 40e-6} -4.47e-6 5.23e-6 735.5e-9 {} {} 20e-6 2000
    recovery_figures $folder
} -returnCodes error -match glob -result {*columns*}

test recovery-no-search {a folder without search runs fails} -body {
    set folder [makeDirectory no_search]
    recovery_trace [file join $folder recovery.txt] {3 40e-6} -4.47e-6 5.23e-6 735.5e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*no search runs*}

test bracket-known {trials give the bracket of each threshold} -body {
    list [stage::bracket {-5e-6 0 -3e-6 1 -4e-6 1 -4.5e-6 0} lower] [stage::bracket {5e-6 1 6e-6 2 5.5e-6 2} upper]
} -result {{-4.5e-6 -4e-6} {5e-6 5.5e-6}}

test bracket-disorder {trials that do not order by decision fail} -body {
    stage::bracket {-5e-6 1 -4e-6 0} lower
} -returnCodes error -match glob -result {*do not order*}

test sample-undecided {a latch output near half the supply fails} -body {
    stage::sample {0 1e-6} {0 0} {1.65 1.65} {0 0} 3 3.3 trace
} -returnCodes error -match glob -result {*lo at 1.65 V in sample 3*not decided*}

test trim-law {the square-root law gives the span from code 0 and from another code} -body {
    list [format %.3f [stage::trim_law 0 0 -16]] [format %.3f [stage::trim_law 0 0 15]] [format %.3f [stage::trim_law -0.134 5 -16]]
} -result {-3.253 2.956 -4.334}

test trim-law-range {a code outside the word fails} -body {
    stage::trim_law 0 0 16
} -returnCodes error -match glob -result {*outside*}

test committed-code {the code is read from a trim file, and a file without it fails} -body {
    set good [makeFile "* trim\n.param trim_code=-3\n" trim_good.spice]
    set bad [makeFile "* trim\n.param trim=3\n" trim_bad.spice]
    list [stage::committed_code $good] [catch {stage::committed_code $bad}]
} -result {-3 1}

test sample-interpolated {a coarse trace is read between its points, not at the point before} -body {
    set instant [expr {$stage::first + 3 * $stage::period + 23e-9}]
    set times [list 0.0 [expr {$instant - 0.4e-9}] [expr {$instant + 0.6e-9}] 1e-6]
    set residue {0.0 1e-6 2e-6 2e-6}
    set low {0.0 0.0 0.0 0.0}
    lassign [stage::sample $times $residue $low $low 3 3.3 trace] value decision
    list [format %.3f [expr {$value * 1e6}]] $decision
} -result {1.400 0}

cleanupTests
