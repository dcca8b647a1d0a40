source [file join [file dirname [info script]] measure.tcl]

namespace eval sweep {
    # input span inside both thresholds, where the dac state is fixed, and the
    # distance kept from a threshold that mismatch has moved into it, because
    # a switching comparator input disturbs the mirror
    variable span 3e-6
    variable margin 0.5e-6
    variable threshold 5e-6
}

# switching point of a comparator's first inverter in a dc sweep of the input
proc sweep::switching_point {input decision vdd} {
    set points [concat \
        [measure::crossings $input $decision [expr {$vdd / 2}] rise] \
        [measure::crossings $input $decision [expr {$vdd / 2}] fall]]
    if {[llength $points] != 1} {
        error "sweep: the decision switches [llength $points] times, not once"
    }
    return [lindex $points 0]
}

# first-stage gain error from the ideal 2 and the two thresholds, referred to
# the stage input, against their design values of +-5 uA, the lower of the
# two switching points being the one near -5 uA
proc sweep::first_stage {input residue first_input first second_input second vdd} {
    variable span
    variable margin
    variable threshold
    measure::Check first_stage $input $residue
    foreach list [list $input $first_input $second_input] {
        for {set i 1} {$i < [llength $list]} {incr i} {
            if {[lindex $list $i] <= [lindex $list $i-1]} {
                error "sweep: the input does not rise monotonically"
            }
        }
    }

    set points [lsort -real [list \
        [switching_point $first_input $first $vdd] \
        [switching_point $second_input $second $vdd]]]
    # an s/h offset can move both thresholds to one side of zero
    lassign $points lower upper

    set from [expr {max(-$span, $lower + $margin)}]
    set to [expr {min($span, $upper - $margin)}]
    lassign [measure::window $input $residue $from $to] x y
    if {[llength $x] < 5} {
        error "sweep: only [llength $x] points between the thresholds"
    }
    set slope [dict get [measure::line_fit $x $y] slope]

    return [dict create \
        gain_pct [expr {100 * (abs($slope) / 2.0 - 1)}] \
        upper_offset_ua [expr {($upper - $threshold) * 1e6}] \
        lower_offset_ua [expr {($lower + $threshold) * 1e6}]]
}
