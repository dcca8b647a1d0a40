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

# a recovery.sp trace: sample k holds level x(k) with decision d(k) read at
# its residue instant, and late adds an error to one sample
proc recovery_trace {name levels decisions {late {}} {drop {}}} {
    set lines {}
    for {set step 0} {$step <= 7500} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set k [expr {int(floor(($t - $stage::first - 28e-9) / $stage::period)) + 1}]
        set level [expr {[dict exists $levels $k] ? [dict get $levels $k] : 0.0}]
        set d [expr {[dict exists $decisions $k] ? [dict get $decisions $k] : 1}]
        set residue [expr {-2 * $level - 20e-6 * $d}]
        if {[dict exists $late $k]} {
            set residue [expr {$residue + [dict get $late $k]}]
        }
        set lo [expr {$d >= 1 ? 3.3 : 0.0}]
        set hi [expr {$d >= 2 ? 3.3 : 0.0}]
        if {$step ne $drop} {
            lappend lines "$t $residue $t $lo $t $hi"
        } else {
            lappend lines "$t $residue"
        }
    }
    return [makeFile [join $lines \n] $name]
}

# levels are s/h outputs here, 0.15 uA either side of thresholds near +4.5 and -4.5 uA
set edge_levels {4 4.65e-6 5 4.65e-6 7 -4.65e-6 8 -4.65e-6 10 4.35e-6 11 4.35e-6 13 -4.35e-6 14 -4.35e-6}
set edge_decisions {4 0 5 0 7 2 8 2 10 1 11 1 13 1 14 1}

test recovery-exact {repeats that agree read no error} -body {
    set result [stage::recovery [recovery_trace exact.txt $edge_levels $edge_decisions] 3.3]
    list [format %.2f [dict get $result overrange_na]] [format %.2f [dict get $result threshold_na]]
} -result {0.00 0.00}

test recovery-late {a sample 30 nA off after the overrange and 50 nA off after the step read as such} -body {
    set result [stage::recovery [recovery_trace late.txt $edge_levels $edge_decisions {7 30e-9 13 -50e-9}] 3.3]
    list [format %.1f [dict get $result overrange_na]] [format %.1f [dict get $result threshold_na]]
} -result {30.0 50.0}

test recovery-other-decision {a late decision with its dac step is right} -body {
    set decisions [dict replace $edge_decisions 10 0 13 2]
    set result [stage::recovery [recovery_trace other.txt $edge_levels $decisions] 3.3]
    format %.2f [dict get $result threshold_na]
} -result 0.00

test recovery-other-decision-wrong {a late decision without its dac step is 20 uA off} -body {
    set decisions [dict replace $edge_decisions 10 0]
    set result [stage::recovery [recovery_trace wrong.txt $edge_levels $decisions {10 -20e-6}] 3.3]
    format %.0f [dict get $result threshold_na]
} -result 20000

test recovery-not-straddled {repeats on one side of a threshold fail} -body {
    stage::recovery [recovery_trace one_side.txt $edge_levels [dict replace $edge_decisions 11 0 10 0]] 3.3
} -returnCodes error -match glob -result {*lo threshold*}

test recovery-garbled {a short line fails} -body {
    stage::recovery [recovery_trace broken_recovery.txt $edge_levels $edge_decisions {} 2000] 3.3
} -returnCodes error -match glob -result {*columns*}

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
