# magic extracts every finger as a device, which doubles the simulation time, so parallel
# fingers are joined back into one device with ng as the schematic writes it

proc parse_value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $text -> number suffix]} {
        error "merge_fingers: '$text' is not a value"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

proc merge_fingers {lines} {
    set order {}
    set output {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^X} $line] || [lindex $fields 5] ni {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
            lappend output [list line $line]
            continue
        }
        lassign $fields name drain gate source bulk model
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
                error "merge_fingers: cannot read '$field' in $name"
            }
            dict set parameters $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} { error "merge_fingers: $name has no $key" }
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [parse_value [dict get $parameters l]]]
        if {![info exists groups($key)]} {
            lappend output [list group $key]
            set groups($key) {}
        }
        lappend groups($key) [list $name $drain $source $parameters]
    }

    set result {}
    foreach entry $output {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value model gate bulk pair length
        set fingers $groups($value)
        lassign [lindex $fingers 0] name drain source
        set sums [dict create w 0 ad 0 as 0 pd 0 ps 0]
        foreach finger $fingers {
            lassign $finger other_name other_drain other_source parameters
            set flipped [expr {$other_drain ne $drain}]
            foreach key {w ad as pd ps} {
                set from [expr {$flipped ? [dict get {w w ad as as ad pd ps ps pd} $key] : $key}]
                dict set sums $key [expr {[dict get $sums $key] + [parse_value [dict get $parameters $from]]}]
            }
        }
        set extra ""
        if {[dict exists $parameters pre_layout]} { set extra " pre_layout=[dict get $parameters pre_layout]" }
        lappend result [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu%s" \
            $name $drain $gate $source $bulk $model [expr {[dict get $sums w] * 1e6}] [expr {$length * 1e6}] \
            [llength $fingers] [expr {[dict get $sums ad] * 1e12}] [expr {[dict get $sums as] * 1e12}] \
            [expr {[dict get $sums pd] * 1e6}] [expr {[dict get $sums ps] * 1e6}] $extra]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    lassign $argv source target
    set handle [open $source r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {![llength $lines]} { error "merge_fingers: $source is empty" }
    set merged [merge_fingers $lines]
    set handle [open $target w]
    puts $handle [join $merged \n]
    close $handle
}
