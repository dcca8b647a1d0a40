source [file join [file dirname [info script]] measure.tcl]

namespace eval powerup {
    # powerup.sp: the currents in the order of both wrdata lines, each with
    # its band and its group. The vi group is reported on its own.
    variable currents {
        vi_out        20e-9   vi
        unit_lo       20e-9   blocks
        unit_hi       20e-9   blocks
        mirror_out    20e-9   blocks
        threshold_lo  0.5e-6  blocks
        threshold_hi  0.5e-6  blocks
        input_offset  20e-9   blocks
        iout_offset   20e-9   blocks
    }
}

# One row of values from wrdata on an operating point, which writes every
# vector beside a copy of the scale, so the values are the odd columns.
proc powerup::read_point {path count} {
    set rows [measure::read_table $path [expr {2 * $count}]]
    if {[llength $rows] != 1} {
        error "powerup: $path holds [llength $rows] operating points, not one"
    }
    set values {}
    foreach {scale value} [lindex $rows 0] {
        lappend values $value
    }
    return $values
}

# Time from the start of the run until the trace stays within tol of final,
# which a later excursion moves to its last entry. A trace outside the band
# at the end reads the whole run and is not settled.
proc powerup::ready {times values final tol} {
    set start [lindex $times 0]
    set time [measure::settling_time $times $values $final $tol $start]
    set settled [expr {abs([lindex $values end] - $final) <= $tol}]
    return [dict create time $time settled $settled]
}

# Ready time of every current in a power-up table (time, supply, then the
# currents, each beside a copy of the scale) against the operating point of
# the same circuit. The supply must start at zero and reach the level of the
# operating point, and the time of the run must rise.
proc powerup::analyse {point_path run_path {table ""}} {
    if {$table eq ""} {
        variable currents
        set table $currents
    }
    set count [expr {[llength $table] / 3}]
    set point [read_point $point_path [expr {$count + 1}]]
    set rows [measure::read_table $run_path [expr {2 * ($count + 1)}]]
    set times [measure::column $rows 0]
    set supply [measure::column $rows 1]
    if {[llength $rows] < 10} {
        error "powerup: $run_path holds [llength $rows] time points, too few for a power-up"
    }
    set previous ""
    foreach t $times {
        if {$previous ne "" && $t <= $previous} {
            error "powerup: the time in $run_path does not rise at [format %.4g $t] s"
        }
        set previous $t
    }
    set level [lindex $point 0]
    if {!($level > 0)} {
        error "powerup: the operating point has no supply"
    }
    if {abs([lindex $supply 0]) > 0.01 * $level} {
        error "powerup: the supply starts at [lindex $supply 0] V, not from zero"
    }
    if {abs([lindex $supply end] - $level) > 0.001 * $level} {
        error "powerup: the supply ends at [lindex $supply end] V, not at the [format %.3f $level] V of the operating point"
    }

    set results {}
    set column 3
    set index 1
    foreach {name tol group} $table {
        set final [lindex $point $index]
        set result [ready $times [measure::column $rows $column] $final $tol]
        dict set result name $name
        dict set result group $group
        dict set result final $final
        dict set result tol $tol
        dict set result last [lindex $rows end $column]
        lappend results $result
        incr column 2
        incr index
    }
    return [dict create results $results length [expr {[lindex $times end] - [lindex $times 0]}]]
}

# latest ready time of the results in groups, with the current that sets it
proc powerup::latest {results {groups ""}} {
    set worst ""
    foreach result $results {
        if {[llength $groups] && [dict get $result group] ni $groups} continue
        if {$worst eq "" || [dict get $result time] > [dict get $worst time]} {
            set worst $result
        }
    }
    if {$worst eq ""} {
        error "powerup: no current in the groups $groups"
    }
    return $worst
}
