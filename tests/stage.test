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

cleanupTests
