source [file join [file dirname [info script]] measure.tcl]

namespace eval stage {
    variable period 50e-9
    variable first 5.5e-9
    # input levels of samples 3 to 10, as in gain_levels.spice
    variable levels {-18e-6 17e-6 -14e-6 13e-6 -9e-6 9e-6 -3e-6 3e-6}
    # recovery.sp: first level against the dc point of each threshold, the
    # distance to the level on its other side, and how far the deck may read
    # a dc point from the post
    variable probe {lower 0.0 upper -0.14e-6}
    variable span 0.2e-6
    variable agree 10e-9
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
    lassign [At $times $residue $k $path] value index
    set decision 0
    foreach name {lo hi} {
        set level [lindex [set $name] $index]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "stage: $name at [format %.2f $level] V in sample $k of $path, the comparator has not decided"
        }
        incr decision [expr {$level > $vdd / 2}]
    }
    return [list $value $decision]
}

# s/h1 input current of sample k, read at the same instant
proc stage::level {times input k path} {
    return [lindex [At $times $input $k $path] 0]
}

proc stage::At {times values k path} {
    variable period
    variable first
    set instant [expr {$first + $k * $period + 23e-9}]
    set index [lsearch -sorted -real -bisect $times $instant]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "stage: $path does not reach [format %.1f [expr {$instant * 1e9}]] ns"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0) : $v0}]
    return [list $value $index]
}

# residue, decision and input level of given samples of a recovery.sp trace
proc stage::recovery_samples {path vdd samples} {
    set rows [measure::read_table $path 8]
    set times [measure::column $rows 0]
    set residue [measure::column $rows 1]
    set lo [measure::column $rows 3]
    set hi [measure::column $rows 5]
    set input [measure::column $rows 7]
    set result {}
    foreach k $samples {
        lassign [sample $times $residue $lo $hi $k $vdd $path] value decision
        dict set result $k [list [level $times $input $k $path] $value $decision]
    }
    return $result
}

# input at which a comparator's first inverter crosses half the supply in a
# dc sweep written by wrdata. The first row is the operating point found from
# scratch and is skipped, because at ss_hot it sat on the other side of the
# switch.
proc stage::crossing {path vdd} {
    set rows [lrange [measure::read_table $path 2] 1 end]
    set inputs [measure::column $rows 0]
    set outputs [measure::column $rows 1]
    set half [expr {$vdd / 2.0}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $inputs $i] <= [lindex $inputs $i-1]} {
            error "stage: $path does not rise in input at line [expr {$i + 1}]"
        }
    }
    set found [concat [measure::crossings $inputs $outputs $half rise] \
        [measure::crossings $inputs $outputs $half fall]]
    if {[llength $found] != 1} {
        error "stage: $path crosses half the supply [llength $found] times, not once"
    }
    if {[lindex $outputs 0] > $half} {
        error "stage: $path falls through half the supply"
    }
    return [lindex $found 0]
}

# recovery.sp: the dc points and the sequence in one run folder, each test
# sample against its repeat in nA
proc stage::recovery {folder vdd} {
    variable probe
    variable span
    variable agree

    foreach side {lower upper} name {lo hi} {
        set dc($side) [crossing [file join $folder dc_$name.txt] $vdd]
    }

    # samples 13 to 15 follow when either first level fell outside the middle
    # segment, and 16 to 18 when the upper one did
    set path [file join $folder recovery.txt]
    set samples {0 1 2 3 4 5 6 7 8 9 10 11 12}
    set found [recovery_samples $path $vdd $samples]
    set late {}
    if {[lindex [dict get $found 3] 2] != 1 || [lindex [dict get $found 6] 2] != 1} {
        lappend late 13 14 15
    }
    if {[lindex [dict get $found 6] 2] != 1} {
        lappend late 16 17 18
    }
    if {[llength $late]} {
        set found [dict merge $found [recovery_samples $path $vdd $late]]
    }
    dict for {k values} $found {
        lassign $values x($k) r($k) d($k)
    }

    # the sequence, as the deck should have applied it
    foreach {k nominal} {1 20e-6 4 -20e-6 7 40e-6 10 -40e-6 13 20e-6 16 -20e-6} {
        if {[info exists x($k)] && abs($x($k) - $nominal) > 0.1e-6} {
            error "stage: sample $k of $path holds [format %.3f [expr {$x($k) * 1e6}]] uA, not [format %.0f [expr {$nominal * 1e6}]] uA"
        }
    }
    foreach {test repeat} {2 3 5 6 8 9 11 12 14 15 17 18} {
        if {[info exists x($test)] && abs($x($test) - $x($repeat)) > 1e-9} {
            error "stage: samples $test and $repeat of $path hold different levels"
        }
    }

    # per threshold the repeats of the middle segment (decision 1) and of the
    # outer one, the outer one after the overrange
    set lines {}
    foreach {side first fallback outer outward outer_decision} {lower 3 15 9 -1 0 upper 6 18 12 1 2} {
        set start [expr {$dc($side) + [dict get $probe $side]}]
        if {abs($x($first) - $start) > $agree} {
            error "stage: sample $first of $path holds [format %.3f [expr {$x($first) * 1e6}]] uA, not [format %.3f [expr {$start * 1e6}]] uA from the dc point [format %.3f [expr {$dc($side) * 1e6}]] uA of the $side threshold"
        }
        if {$d($first) == 1} {
            set middle($side) $first
            set place [expr {$x($first) + $outward * $span}]
        } elseif {$d($first) == $outer_decision} {
            set middle($side) $fallback
            set place $x($first)
            set other [expr {$x($first) - $outward * $span}]
            if {abs($x($fallback) - $other) > 1e-9} {
                error "stage: sample $fallback of $path holds [format %.3f [expr {$x($fallback) * 1e6}]] uA, not [format %.3f [expr {$other * 1e6}]] uA"
            }
        } else {
            error "stage: sample $first of $path next to the $side threshold decided $d($first)"
        }
        if {abs($x($outer) - $place) > 1e-9} {
            error "stage: sample $outer of $path holds [format %.3f [expr {$x($outer) * 1e6}]] uA, not [format %.3f [expr {$place * 1e6}]] uA"
        }
        set inside $middle($side)
        if {$d($inside) != 1 || $d($outer) != $outer_decision} {
            error "stage: the repeats around the $side threshold read decisions $d($inside) and $d($outer), so their levels do not bracket it"
        }
        if {abs($x($inside) - $x($outer)) > $span + 1e-9} {
            error "stage: the levels around the $side threshold lie [format %.3f [expr {abs($x($inside) - $x($outer)) * 1e6}]] uA apart"
        }
        set low [expr {min($x($inside), $x($outer))}]
        set high [expr {max($x($inside), $x($outer))}]
        lappend lines [format "%s threshold between %.3f and %.3f uA at the s/h1 input, dc point %.3f uA" \
            $side [expr {$low * 1e6}] [expr {$high * 1e6}] [expr {$dc($side) * 1e6}]]
    }

    # dac step at each threshold from its two repeats. The residue moves by
    # the nominal gain of 2 between them, and a gain error of 0.3 % would
    # move the step by 1.2 nA.
    foreach {side a b} [list lower 9 $middle(lower) upper $middle(upper) 12] {
        set step($side) [expr {(2.0 * ($x($b) - $x($a)) - ($r($b) - $r($a))) / ($d($b) - $d($a))}]
        if {$step($side) < 10e-6 || $step($side) > 40e-6} {
            error "stage: the repeats around the $side threshold give a dac step of [format %.2f [expr {$step($side) * 1e6}]] uA"
        }
    }

    set overrange 0.0
    set threshold 0.0
    set tests {9 lower overrange 12 upper overrange 3 lower step 6 upper step}
    foreach side {lower upper} {
        if {$middle($side) > 12} {
            lappend tests $middle($side) $side step
        }
    }
    foreach {repeat side kind} $tests {
        set test [expr {$repeat - 1}]
        set expected [expr {$r($repeat) - ($d($test) - $d($repeat)) * $step($side)}]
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
