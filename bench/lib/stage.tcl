source [file join [file dirname [info script]] measure.tcl]

namespace eval stage {
    variable period 50e-9
    variable first 5.5e-9
    # input levels of samples 3 to 10, as in gain_levels.spice
    variable levels {-18e-6 17e-6 -14e-6 13e-6 -9e-6 9e-6 -3e-6 3e-6}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# gain error in % of the ideal 2, from residue and decisions written by wrdata
proc stage::gain_error {path vdd} {
    variable levels
    set rows [measure::read_table $path 6]
    set times [measure::column $rows 0]
    set residue [measure::column $rows 1]
    set lo [measure::column $rows 3]
    set hi [measure::column $rows 5]
    set x {}
    set groups {}
    set y {}
    set sample 3
    foreach level $levels {
        lassign [sample $times $residue $lo $hi $sample $vdd $path] value decision
        lappend x $level
        lappend groups $decision
        lappend y $value
        incr sample
    }
    set fit [measure::segment_fit $x $groups $y]
    return [expr {100 * ([dict get $fit slope] / 2.0 - 1)}]
}

# committed trim code from design/trim_code.spice
proc stage::committed_code {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root design trim_code.spice]
    }
    if {![file readable $path]} {
        error "stage: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+trim_code\s*=\s*(-?\d+)\s*$} $text -> code]} {
        error "stage: no trim_code in $path"
    }
    return $code
}

# gain error in % at code other by the square-root law, from the error at code
proc stage::trim_law {error code other} {
    foreach value [list $code $other] {
        if {$value < -16 || $value > 15} {
            error "stage: trim code $value outside -16 to 15"
        }
    }
    set ratio [expr {(1 + 0.004 * $other) / (1 + 0.004 * $code)}]
    return [expr {100 * ((1 + $error / 100.0) * sqrt($ratio) - 1)}]
}

# residue settled into s/h2 just before phi1 of sample k ends, interpolated
# between time points, with its decision code
proc stage::sample {times residue lo hi k vdd path} {
    variable period
    variable first
    set instant [expr {$first + $k * $period + 23e-9}]
    set index [lsearch -sorted -real -bisect $times $instant]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "stage: $path does not reach [format %.1f [expr {$instant * 1e9}]] ns"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set r0 [lindex $residue $index]
    set r1 [lindex $residue $index+1]
    set value [expr {$t1 > $t0 ? $r0 + ($r1 - $r0) * ($instant - $t0) / ($t1 - $t0) : $r0}]
    set decision [expr {([lindex $lo $index] > $vdd / 2) + ([lindex $hi $index] > $vdd / 2)}]
    return [list $value $decision]
}

# recovery.sp: each test sample against its repeat, in nA
proc stage::recovery {path vdd {near 0.15e-6}} {
    set rows [measure::read_table $path 6]
    set times [measure::column $rows 0]
    set residue [measure::column $rows 1]
    set lo [measure::column $rows 3]
    set hi [measure::column $rows 5]
    foreach k {4 5 7 8 10 11 13 14} {
        lassign [sample $times $residue $lo $hi $k $vdd $path] r($k) d($k)
    }

    # each pair of repeats must straddle its threshold, or no level was near it
    if {$d(5) == $d(11)} {
        error "stage: the levels around the lo threshold both read decision $d(5), so neither lies within [format %.2f [expr {2 * $near * 1e6}]] uA of it"
    }
    if {$d(8) == $d(14)} {
        error "stage: the levels around the hi threshold both read decision $d(8), so neither lies within [format %.2f [expr {2 * $near * 1e6}]] uA of it"
    }

    # dac step from the repeats, which differ by one decision and by 2 near of
    # input through the nominal gain of 2
    set step_lo [expr {($r(5) - $r(11) + 4 * $near) / ($d(11) - $d(5))}]
    set step_hi [expr {($r(14) - $r(8) + 4 * $near) / ($d(8) - $d(14))}]

    set lines {}
    set overrange 0.0
    set threshold 0.0
    foreach {test repeat step kind} [list 4 5 $step_lo overrange 7 8 $step_hi overrange 10 11 $step_lo step 13 14 $step_hi step] {
        set expected [expr {$r($repeat) - ($d($test) - $d($repeat)) * $step}]
        set error [expr {abs($r($test) - $expected) * 1e9}]
        lappend lines [format "sample %d after %s: %.4f uA, decision %d, against %.4f uA, error %.1f nA" \
            $test $kind [expr {$r($test) * 1e6}] $d($test) [expr {$expected * 1e6}] $error]
        if {$kind eq "overrange"} {
            set overrange [expr {max($overrange, $error)}]
        }
        set threshold [expr {max($threshold, $error)}]
    }
    return [dict create overrange_na $overrange threshold_na $threshold lines $lines]
}
