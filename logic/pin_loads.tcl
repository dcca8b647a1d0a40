# tclsh logic/pin_loads.tcl NETLIST.spice KIT.spice NAME OUT.spice VDDD LIBERTY ...
# Input pin capacitance of a kit-cell subcircuit, one capacitor per cell pin on
# its ports, each valued from the Liberty file whose supply is nearest vddd.
namespace eval pin_loads {}

# cell -> pin -> capacitance in farad, input pins only
proc pin_loads::liberty {text} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)} $text -> scale unit]} {
        error "liberty: no capacitive_load_unit"
    }
    set factors {ff 1e-15 pf 1e-12}
    set unit [string tolower $unit]
    if {![dict exists $factors $unit]} {
        error "liberty: unknown capacitance unit $unit"
    }
    set factor [expr {$scale * [dict get $factors $unit]}]

    set result [dict create]
    set cell ""
    set pin ""
    set direction ""
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
            set direction ""
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        } elseif {$pin ne "" && $direction eq "input"
                  && [regexp {^\s*capacitance\s*:\s*([^;\s]+)\s*;} $line -> value]} {
            if {![string is double -strict $value]} {
                error "liberty: capacitance '$value' of $cell/$pin is not a number"
            }
            dict set result $cell $pin [expr {$value * $factor}]
            set pin ""
        }
    }
    if {![dict size $result]} {
        error "liberty: no input pin capacitance"
    }
    return $result
}

# subcircuit name -> port list, from a SPICE file
proc pin_loads::subcircuits {text} {
    set result [dict create]
    set card ""
    foreach line [concat [split $text \n] {{}}] {
        if {[string match +* $line]} {
            append card " " [string range $line 1 end]
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $card -> name ports]} {
            dict set result [string tolower $name] [regexp -all -inline {\S+} $ports]
        }
        set card $line
    }
    return $result
}

# instance lines of subcircuit name: list of {instance cell nets}
proc pin_loads::instances {text name} {
    set inside 0
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $result
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            lappend result [list [lindex $words 0] [string tolower [lindex $words end]] [lrange $words 1 end-1]]
        }
    }
    error "pin_loads: no subcircuit $name"
}

# capacitor cards for every cell input pin on a port of the subcircuit;
# corners is a list of {vddd liberty_dict}, in any order
proc pin_loads::cards {netlist kit name corners} {
    set ports [dict get [subcircuits $netlist] [string tolower $name]]
    set kit_ports [subcircuits $kit]
    set corners [lsort -real -index 0 $corners]
    set cards {}
    foreach instance [instances $netlist $name] {
        lassign $instance label cell nets
        if {![dict exists $kit_ports $cell]} {
            error "pin_loads: cell $cell is not in the kit netlist"
        }
        set pins [dict get $kit_ports $cell]
        if {[llength $pins] != [llength $nets]} {
            error "pin_loads: $label has [llength $nets] nets for [llength $pins] pins of $cell"
        }
        foreach pin $pins net $nets {
            if {$net ni $ports} {
                continue
            }
            set values {}
            foreach corner $corners {
                set library [lindex $corner 1]
                if {![dict exists $library $cell]} {
                    error "pin_loads: cell $cell is not in a Liberty file"
                }
                if {[dict exists $library $cell $pin]} {
                    lappend values [dict get $library $cell $pin]
                }
            }
            if {![llength $values]} {
                continue
            }
            if {[llength $values] != [llength $corners]} {
                error "pin_loads: pin $cell/$pin is an input in some Liberty files only"
            }
            lappend cards [list c[string range $label 1 end]_[string tolower $pin] $net [expression $corners $values]]
        }
    }
    return $cards
}

# nearest supply, switching halfway between neighbours
proc pin_loads::expression {corners values} {
    set text [format %.6g [lindex $values end]]
    for {set index [expr {[llength $corners] - 2}]} {$index >= 0} {incr index -1} {
        set middle [expr {([lindex $corners $index 0] + [lindex $corners $index+1 0]) / 2.0}]
        set text "vddd < [format %.6g $middle] ? [format %.6g [lindex $values $index]] : $text"
    }
    return $text
}

proc pin_loads::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc pin_loads::main {arguments} {
    set corners [lassign $arguments netlist kit name out]
    if {$out eq "" || ![llength $corners] || [llength $corners] % 2} {
        error "usage: pin_loads.tcl NETLIST.spice KIT.spice NAME OUT.spice VDDD LIBERTY ..."
    }
    set libraries {}
    foreach {vddd path} $corners {
        lappend libraries [list $vddd [liberty [read_file $path]]]
    }
    set netlist_text [read_file $netlist]
    set cards [cards $netlist_text [read_file $kit] $name $libraries]
    set ports [dict get [subcircuits $netlist_text] [string tolower $name]]
    set loaded {}
    foreach card $cards {
        lappend loaded [lindex $card 1]
    }
    set inputs {}
    foreach port $ports {
        if {$port in $loaded} {
            lappend inputs $port
        }
    }

    set lines [list "* generated by logic/pin_loads.tcl from [file tail $netlist]"]
    lappend lines ".subckt ${name}_pins [join $inputs] vss"
    foreach card $cards {
        lassign $card label net value
        lappend lines "$label $net vss {$value}"
    }
    lappend lines ".ends ${name}_pins"
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pin_loads::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
