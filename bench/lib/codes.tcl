namespace eval codes {
    namespace export sample ramp_faults latency_misses
}

# code at each strobe time from bit traces sharing one time axis
proc codes::sample {times bits instants threshold} {
    if {![llength $bits]} {
        error "codes: no bit traces"
    }
    foreach trace $bits {
        if {[llength $trace] != [llength $times]} {
            error "codes: a bit trace and the time axis differ in length"
        }
    }
    if {[llength $times] < 2} {
        error "codes: fewer than 2 time points"
    }
    set result {}
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "codes: instant $instant lies outside the run"
        }
        set index [lsearch -sorted -real -bisect $times $instant]
        set code 0
        set weight 1
        foreach trace $bits {
            set level [lindex $trace $index]
            if {![string is double -strict $level]} {
                error "codes: '$level' is not a voltage"
            }
            if {$level > $threshold} {
                incr code $weight
            }
            set weight [expr {$weight * 2}]
        }
        lappend result $code
    }
    return $result
}

# missing codes and decreases over a rising ramp
proc codes::ramp_faults {codes levels} {
    if {[llength $codes] < 2} {
        error "codes: a ramp needs at least 2 codes"
    }
    set missing 0
    for {set code 0} {$code < $levels} {incr code} {
        if {$code ni $codes} {
            incr missing
        }
    }
    set decreases 0
    foreach previous [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next < $previous} {
            incr decreases
        }
    }
    return [dict create missing $missing decreases $decreases]
}

# a marker moves the input from the lowest to the highest code at sample
# index marker, so the output must read low until marker+latency-1 and high from there
proc codes::latency_misses {codes marker latency low high} {
    set first [expr {$marker + $latency}]
    if {$marker < 1 || $first + 1 >= [llength $codes]} {
        error "codes: the marker at $marker leaves no room for a latency of $latency"
    }
    set misses 0
    if {[lindex $codes $first-1] != $low} {
        incr misses
    }
    if {[lindex $codes $first] != $high || [lindex $codes $first+1] != $high} {
        incr misses
    }
    return $misses
}
