source [file join [file dirname [info script]] measure.tcl]

namespace eval stage {
    variable period 50e-9
    variable first 5.5e-9
    # input levels of samples 3 to 10, as in first_stage.spice
    variable levels {-18e-6 17e-6 -14e-6 13e-6 -9e-6 9e-6 -3e-6 3e-6}
}

# gain error in % of the ideal 2, from residue and decisions written by wrdata
proc stage::gain_error {path vdd} {
    variable period
    variable first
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
        # residue settled into s/h2 just before phi1 ends
        set instant [expr {$first + $sample * $period + 23e-9}]
        set index [lsearch -sorted -real -bisect $times $instant]
        if {$index < 0 || $instant > [lindex $times end]} {
            error "stage: $path does not reach [format %.1f [expr {$instant * 1e9}]] ns"
        }
        set decision [expr {([lindex $lo $index] > $vdd / 2) + ([lindex $hi $index] > $vdd / 2)}]
        lappend x $level
        lappend groups $decision
        lappend y [lindex $residue $index]
        incr sample
    }
    set fit [measure::segment_fit $x $groups $y]
    return [expr {100 * ([dict get $fit slope] / 2.0 - 1)}]
}
