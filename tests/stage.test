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

# recovery.sp traces from a first stage with clocked thresholds at lower and
# upper (s/h1 input), residue 2 x - step (d - 1) and decisions d = (x > lower)
# + (x > upper). levels maps a sample to its input, errors a sample to an
# error added to its residue, and decisions a sample to a forced decision.
proc recovery_trace {path levels lower upper {errors {}} {decisions {}} {step 20e-6} {drop {}} {end 630e-9}} {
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

# a dc sweep of a first inverter that switches within a few nA at point
proc dc_table {path point} {
    set lines {}
    for {set index 0} {$index <= 40} {incr index} {
        set x [expr {$point - 0.2e-6 + $index * 10e-9 + 5e-9}]
        lappend lines "$x [expr {3.3 / (1 + exp(-($x - $point) / 1e-9))}]"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# sequence levels as recovery.sp sets them, the first at the lower dc point
# and 0.14 uA below the upper one, and the end of the run
proc recovery_levels {dc_lower dc_upper lower upper} {
    set first_lo $dc_lower
    set first_hi [expr {$dc_upper - 0.14e-6}]
    set outer_lo [expr {$first_lo > $lower ? $first_lo - 0.2e-6 : $first_lo}]
    set outer_hi [expr {$first_hi < $upper ? $first_hi + 0.2e-6 : $first_hi}]
    set levels [dict create 1 20e-6 2 $first_lo 3 $first_lo 4 -20e-6 5 $first_hi 6 $first_hi \
        7 40e-6 8 $outer_lo 9 $outer_lo 10 -40e-6 11 $outer_hi 12 $outer_hi \
        13 20e-6 14 [expr {$first_lo + 0.2e-6}] 15 [expr {$first_lo + 0.2e-6}] \
        16 -20e-6 17 [expr {$first_hi - 0.2e-6}] 18 [expr {$first_hi - 0.2e-6}]]
    set end 630e-9
    if {$first_lo <= $lower || $first_hi >= $upper} {
        set end 780e-9
    }
    if {$first_hi >= $upper} {
        set end 930e-9
    }
    list $levels $end
}

# a run folder as recovery.sp leaves it, with dc points at -4.67 and 5.14 uA
# and clocked thresholds at lower and upper
proc recovery_folder {name lower upper {errors {}} {decisions {}} {step 20e-6} {drop {}}} {
    set folder [makeDirectory $name]
    dc_table [file join $folder dc_lo.txt] -4.67e-6
    dc_table [file join $folder dc_hi.txt] 5.14e-6
    lassign [recovery_levels -4.67e-6 5.14e-6 $lower $upper] levels end
    recovery_trace [file join $folder recovery.txt] $levels $lower $upper $errors $decisions $step $drop $end
    return $folder
}

proc recovery_figures {folder} {
    set result [stage::recovery $folder 3.3]
    list [format %.1f [dict get $result overrange_na]] [format %.1f [dict get $result threshold_na]]
}

test recovery-exact {repeats that agree read no error, and the levels bracket each threshold} -body {
    set folder [recovery_folder exact -4.72e-6 5.12e-6]
    set result [stage::recovery $folder 3.3]
    list [recovery_figures $folder] [lrange [dict get $result lines] 0 1]
} -result {{0.0 0.0} {{lower threshold between -4.870 and -4.670 uA at the s/h1 input, dc point -4.670 uA} {upper threshold between 5.000 and 5.200 uA at the s/h1 input, dc point 5.140 uA}}}

test recovery-fallback {first levels outside the middle segment are tested after the overranges, and the late samples give the middle} -body {
    set folder [recovery_folder fallback -4.60e-6 4.95e-6]
    set result [stage::recovery $folder 3.3]
    list [recovery_figures $folder] [lrange [dict get $result lines] 0 1]
} -result {{0.0 0.0} {{lower threshold between -4.670 and -4.470 uA at the s/h1 input, dc point -4.670 uA} {upper threshold between 4.800 and 5.000 uA at the s/h1 input, dc point 5.140 uA}}}

test recovery-late {errors of 30 nA after the overrange and -50 nA after the step read as such} -body {
    recovery_figures [recovery_folder late -4.72e-6 5.12e-6 {8 30e-9 5 -50e-9}]
} -result {30.0 50.0}

test recovery-late-step {an error after a full-scale step counts for the threshold row alone} -body {
    recovery_figures [recovery_folder late_step -4.72e-6 5.12e-6 {2 -12e-9}]
} -result {0.0 12.0}

test recovery-late-fallback {errors in a late sample and in a first level outside the middle segment count} -body {
    recovery_figures [recovery_folder late_fallback -4.60e-6 4.95e-6 {17 25e-9 2 15e-9}]
} -result {0.0 25.0}

test recovery-other-decision {a test sample that decides the other way, with its dac step, is right} -body {
    recovery_figures [recovery_folder other -4.72e-6 5.12e-6 {} {8 1 5 2}]
} -result {0.0 0.0}

test recovery-other-decision-wrong {the other decision without its dac step is 20 uA off} -body {
    recovery_figures [recovery_folder wrong -4.72e-6 5.12e-6 {8 -20e-6} {8 1}]
} -result {20000.0 20000.0}

test recovery-step-sign {a dac that steps the wrong way fails} -body {
    recovery_figures [recovery_folder sign -4.72e-6 5.12e-6 {} {} -20e-6]
} -returnCodes error -match glob -result {*dac step of -20.00 uA*}

test recovery-far-threshold {a threshold further than 0.2 uA from the first level fails} -body {
    recovery_figures [recovery_folder far -4.95e-6 5.12e-6]
} -returnCodes error -match glob -result {*repeats around the lower threshold read decisions 1 and 1*}

test recovery-off-dc {a first level away from the dc point fails} -body {
    set folder [recovery_folder off_dc -4.72e-6 5.12e-6]
    dc_table [file join $folder dc_hi.txt] 5.2e-6
    recovery_figures $folder
} -returnCodes error -match glob -result {*sample 6 *not 5.060 uA from the dc point 5.200 uA of the upper threshold*}

test recovery-outer-level {a level after the overrange that is not 0.2 uA from the first fails} -body {
    set folder [recovery_folder outer -4.72e-6 5.12e-6]
    lassign [recovery_levels -4.67e-6 5.14e-6 -4.72e-6 5.12e-6] levels end
    dict set levels 8 -4.8e-6
    dict set levels 9 -4.8e-6
    recovery_trace [file join $folder recovery.txt] $levels -4.72e-6 5.12e-6 {} {} 20e-6 {} $end
    recovery_figures $folder
} -returnCodes error -match glob -result {*sample 9 * holds -4.800 uA, not -4.870 uA*}

test recovery-no-overrange {a sequence without twice full scale fails} -body {
    set folder [recovery_folder small -4.72e-6 5.12e-6]
    lassign [recovery_levels -4.67e-6 5.14e-6 -4.72e-6 5.12e-6] levels end
    dict set levels 7 20e-6
    recovery_trace [file join $folder recovery.txt] $levels -4.72e-6 5.12e-6 {} {} 20e-6 {} $end
    recovery_figures $folder
} -returnCodes error -match glob -result {*sample 7 * holds 20.000 uA, not 40 uA*}

test recovery-undecided {a comparator output between the rails fails} -body {
    set folder [recovery_folder undecided -4.72e-6 5.12e-6]
    set path [file join $folder recovery.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set index [expr {int(round(($stage::first + 5 * $stage::period + 23e-9) / 0.1e-9))}]
    foreach row [list [expr {$index - 1}] $index [expr {$index + 1}]] {
        set fields [lindex $lines $row]
        lset fields 5 1.6
        lset lines $row $fields
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    recovery_figures $folder
} -returnCodes error -match glob -result {*hi at 1.60 V in sample 5*not decided*}

test recovery-short-run {a sequence that stops early fails} -body {
    set folder [recovery_folder short -4.72e-6 5.12e-6]
    recovery_trace [file join $folder recovery.txt] {1 20e-6} -4.72e-6 5.12e-6 {} {} 20e-6 {} 500e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*does not reach*}

test recovery-no-fallback {a run that needs the late samples and ends without them fails} -body {
    set folder [recovery_folder no_fallback -4.60e-6 5.12e-6]
    lassign [recovery_levels -4.67e-6 5.14e-6 -4.60e-6 5.12e-6] levels end
    recovery_trace [file join $folder recovery.txt] $levels -4.60e-6 5.12e-6 {} {} 20e-6 {} 630e-9
    recovery_figures $folder
} -returnCodes error -match glob -result {*does not reach 678.5 ns*}

test recovery-garbled {a short line fails} -body {
    recovery_figures [recovery_folder garbled -4.72e-6 5.12e-6 {} {} 20e-6 2000]
} -returnCodes error -match glob -result {*columns*}

test recovery-no-dc {a folder without its dc sweep fails} -body {
    set folder [recovery_folder no_dc -4.72e-6 5.12e-6]
    file delete [file join $folder dc_lo.txt]
    recovery_figures $folder
} -returnCodes error -match glob -result {*no data file*dc_lo.txt*}

test recovery-garbled-dc {a dc sweep with a word in place of a number fails} -body {
    set folder [recovery_folder garbled_dc -4.72e-6 5.12e-6]
    set handle [open [file join $folder dc_hi.txt] a]
    puts $handle "5.3e-06 nan"
    close $handle
    recovery_figures $folder
} -returnCodes error -match glob -result {*is not a number*}

test crossing-known {the dc point is read between the two points that straddle half the supply} -body {
    set path [makeFile "-4.70e-6 0.0\n-4.69e-6 1.0\n-4.68e-6 2.0\n-4.67e-6 3.3" crossing.txt]
    format %.4f [expr {[stage::crossing $path 3.3] * 1e6}]
} -result {-4.6835}

test crossing-first-row {the first row, a fresh operating point on the wrong side, is not read} -body {
    set path [makeFile "-4.71e-6 3.3\n-4.70e-6 0.0\n-4.69e-6 1.0\n-4.68e-6 2.0\n-4.67e-6 3.3" first_row.txt]
    format %.4f [expr {[stage::crossing $path 3.3] * 1e6}]
} -result {-4.6835}

test crossing-none {a sweep that stays below half the supply fails} -body {
    set path [makeFile "-4.70e-6 0.0\n-4.69e-6 0.1\n-4.68e-6 0.2" flat.txt]
    stage::crossing $path 3.3
} -returnCodes error -match glob -result {*crosses half the supply 0 times*}

test crossing-falling {a sweep that falls through half the supply fails} -body {
    set path [makeFile "-4.70e-6 3.3\n-4.69e-6 3.0\n-4.68e-6 0.2" falling.txt]
    stage::crossing $path 3.3
} -returnCodes error -match glob -result {*falls through half the supply*}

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
