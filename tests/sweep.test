package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib sweep.tcl]

# a dc sweep of the first stage: residue of the given gain, and decisions
# that switch at the given inputs
proc input_range {from to step} {
    set values {}
    for {set i 0} {$from + $i * $step <= $to + 1e-15} {incr i} {
        lappend values [expr {$from + $i * $step}]
    }
    return $values
}

proc residue {input gain} {
    set values {}
    foreach x $input {
        lappend values [expr {2 * $gain * $x + 21e-6}]
    }
    return $values
}

proc decision {input at {rising 1}} {
    set values {}
    foreach x $input {
        lappend values [expr {($x > $at) == $rising ? 3.3 : 0.0}]
    }
    return $values
}

set coarse [input_range -9e-6 9e-6 100e-9]
set near_lower [input_range -4.8e-6 -4.6e-6 2e-9]
set near_upper [input_range 5.2e-6 5.4e-6 2e-9]

test sweep-exact {a known gain and known thresholds read their own values} -body {
    set result [sweep::first_stage $coarse [residue $coarse 1.01] \
        $near_lower [decision $near_lower -4.701e-6] \
        $near_upper [decision $near_upper 5.301e-6 0] 3.3]
    list [format %.3f [dict get $result gain_pct]] \
        [format %.3f [dict get $result lower_offset_ua]] \
        [format %.3f [dict get $result upper_offset_ua]]
} -result {1.000 0.299 0.301}

test sweep-order {the comparators may come in either order} -body {
    set result [sweep::first_stage $coarse [residue $coarse 0.98] \
        $near_upper [decision $near_upper 5.301e-6] \
        $near_lower [decision $near_lower -4.701e-6 0] 3.3]
    list [format %.3f [dict get $result gain_pct]] \
        [format %.3f [dict get $result lower_offset_ua]] \
        [format %.3f [dict get $result upper_offset_ua]]
} -result {-2.000 0.299 0.301}

test sweep-inverted {a residue falling with the input reads the same gain} -body {
    set result [sweep::first_stage $coarse [residue $coarse -1.01] \
        $near_lower [decision $near_lower -4.7e-6] \
        $near_upper [decision $near_upper 5.301e-6] 3.3]
    format %.3f [dict get $result gain_pct]
} -result 1.000

test sweep-twice {a decision that switches twice fails} -body {
    set twice {}
    foreach x $near_lower {
        lappend twice [expr {$x > -4.75e-6 && $x < -4.65e-6 ? 3.3 : 0.0}]
    }
    sweep::first_stage $coarse [residue $coarse 1.0] $near_lower $twice \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*switches 2 times*}

test sweep-never {a decision that never switches fails} -body {
    sweep::first_stage $coarse [residue $coarse 1.0] \
        $near_lower [decision $near_lower -6e-6] \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*switches 0 times*}

test sweep-offset {an offset that moves both thresholds above zero reads on both} -body {
    set near_one [input_range 1.2e-6 1.4e-6 2e-9]
    set near_twelve [input_range 11.6e-6 11.8e-6 2e-9]
    set result [sweep::first_stage [input_range -15e-6 15e-6 100e-9] [residue [input_range -15e-6 15e-6 100e-9] 1.0] \
        $near_twelve [decision $near_twelve 11.701e-6] \
        $near_one [decision $near_one 1.301e-6] 3.3]
    list [format %.3f [dict get $result gain_pct]] \
        [format %.3f [dict get $result lower_offset_ua]] \
        [format %.3f [dict get $result upper_offset_ua]]
} -result {0.000 6.301 6.701}

test sweep-no-room {two thresholds with no room between them fail} -body {
    sweep::first_stage $coarse [residue $coarse 1.0] \
        $near_upper [decision $near_upper 5.25e-6] \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*only 0 points between the thresholds*}

test sweep-order-input {an input that does not rise fails} -body {
    sweep::first_stage [lreverse $coarse] [residue $coarse 1.0] \
        $near_lower [decision $near_lower -4.7e-6] \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*does not rise*}

test sweep-garbled {a value that is not a number fails} -body {
    sweep::first_stage $coarse [lreplace [residue $coarse 1.0] 5 5 garbled] \
        $near_lower [decision $near_lower -4.7e-6] \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*not a number*}

test sweep-short {a sweep that misses the middle span fails} -body {
    set wide [input_range 4e-6 9e-6 100e-9]
    sweep::first_stage $wide [residue $wide 1.0] \
        $near_lower [decision $near_lower -4.7e-6] \
        $near_upper [decision $near_upper 5.3e-6] 3.3
} -returnCodes error -match glob -result {*only 0 points*}

test sweep-threshold-inside {a threshold moved inside the span keeps the fit off its kink} -body {
    set near [input_range 2.4e-6 2.6e-6 2e-9]
    set kinked {}
    foreach x $coarse y [residue $coarse 1.0] {
        lappend kinked [expr {$x > 2.5e-6 ? $y - 0.3 * ($x - 2.5e-6) : $y}]
    }
    set result [sweep::first_stage $coarse $kinked \
        $near_lower [decision $near_lower -4.701e-6] \
        $near [decision $near 2.501e-6] 3.3]
    list [format %.3f [dict get $result gain_pct]] [format %.3f [dict get $result upper_offset_ua]]
} -result {0.000 -2.499}

cleanupTests
