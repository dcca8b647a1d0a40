source [file join [file dirname [info script]] measure.tcl]

namespace eval stage {
    variable period 50e-9
    variable first 5.5e-9
    # input levels of samples 3 to 10, as in gain_levels.spice
    variable levels {-18e-6 17e-6 -14e-6 13e-6 -9e-6 9e-6 -3e-6 3e-6}
    # recovery.sp: bracket width that locates a threshold, and the most that a
    # level next to a threshold may lie from it
    variable resolution 0.1e-6
    variable within 0.15e-6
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

# residue, decision and input level of samples 3 to 14 of a recovery.sp trace
proc stage::recovery_samples {path vdd {samples {3 4 5 6 7 8 9 10 11 12 13 14}}} {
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

# bracket of one threshold from trials given as level and decision. The
# middle segment decides 1 and lies above the lower threshold and below the
# upper one.
proc stage::bracket {trials side} {
    set inside {}
    set outside {}
    set outer {}
    foreach {level decision} $trials {
        if {$decision == 1} {
            lappend inside $level
        } else {
            lappend outside $level
            lappend outer $decision
        }
    }
    if {![llength $inside] || ![llength $outside]} {
        error "stage: every trial at the $side threshold decided [lindex $trials 1], so none lies on its other side"
    }
    if {[llength [lsort -unique $outer]] > 1} {
        error "stage: trials outside the $side threshold decided [join [lsort -unique $outer] { and }]"
    }
    if {$side eq "lower"} {
        set low [tcl::mathfunc::max {*}$outside]
        set high [tcl::mathfunc::min {*}$inside]
    } else {
        set low [tcl::mathfunc::max {*}$inside]
        set high [tcl::mathfunc::min {*}$outside]
    }
    if {$low >= $high} {
        error "stage: trials at the $side threshold do not order by decision"
    }
    return [list $low $high]
}

# recovery.sp: the threshold search and the sequence in one run folder, each
# test sample against its repeat in nA
proc stage::recovery {folder vdd} {
    variable resolution
    variable within

    # thresholds from the search runs, samples 4 and 6 of each
    set paths [lsort -dictionary [glob -nocomplain -directory $folder search_*.txt]]
    if {![llength $paths]} {
        error "stage: no search runs in $folder"
    }
    set trials(lower) {}
    set trials(upper) {}
    foreach path $paths {
        set found [recovery_samples $path $vdd {4 6}]
        lassign [dict get $found 4] level value decision
        lappend trials(lower) $level $decision
        lassign [dict get $found 6] level value decision
        lappend trials(upper) $level $decision
    }
    set lines {}
    foreach side {lower upper} {
        set edge($side) [bracket $trials($side) $side]
        lassign $edge($side) low high
        if {$high - $low > $resolution} {
            error "stage: the $side threshold lies somewhere from [format %.3f [expr {$low * 1e6}]] to [format %.3f [expr {$high * 1e6}]] uA, wider than [format %.2f [expr {$resolution * 1e6}]] uA"
        }
        lappend lines [format "%s threshold between %.3f and %.3f uA at the s/h1 input, %d trials" \
            $side [expr {$low * 1e6}] [expr {$high * 1e6}] [llength $paths]]
    }

    # the sequence, as the deck should have applied it
    set path [file join $folder recovery.txt]
    dict for {k found} [recovery_samples $path $vdd] {
        lassign $found x($k) r($k) d($k)
    }
    foreach {k nominal} {3 40e-6 6 -40e-6 9 20e-6 12 -20e-6} {
        if {abs($x($k) - $nominal) > 0.1e-6} {
            error "stage: sample $k of $path holds [format %.3f [expr {$x($k) * 1e6}]] uA, not [format %.0f [expr {$nominal * 1e6}]] uA"
        }
    }
    foreach {test repeat side place} {4 5 lower below 7 8 upper above 10 11 lower above 13 14 upper below} {
        if {abs($x($test) - $x($repeat)) > 1e-9} {
            error "stage: samples $test and $repeat of $path hold different levels"
        }
        lassign $edge($side) low high
        set level $x($test)
        if {$place eq "below"} {
            set ok [expr {$level <= $low && $high - $level <= $within}]
        } else {
            set ok [expr {$level >= $high && $level - $low <= $within}]
        }
        if {!$ok} {
            error "stage: sample $test of $path holds [format %.3f [expr {$level * 1e6}]] uA, not within [format %.2f [expr {$within * 1e6}]] uA $place the $side threshold"
        }
    }

    # dac step at each threshold from its two repeats, which lie either side
    # of it. The residue moves by the nominal gain of 2 between them, and a
    # gain error of 0.3 % would move the step by 1.2 nA.
    foreach {side a b} {lower 5 11 upper 14 8} {
        if {$d($a) == $d($b)} {
            error "stage: the repeats around the $side threshold both read decision $d($a)"
        }
        set step($side) [expr {(2.0 * ($x($b) - $x($a)) - ($r($b) - $r($a))) / ($d($b) - $d($a))}]
        if {$step($side) < 10e-6 || $step($side) > 40e-6} {
            error "stage: the repeats around the $side threshold give a dac step of [format %.2f [expr {$step($side) * 1e6}]] uA"
        }
    }

    set overrange 0.0
    set threshold 0.0
    foreach {test repeat side kind} {4 5 lower overrange 7 8 upper overrange 10 11 lower step 13 14 upper step} {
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
