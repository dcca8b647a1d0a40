package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root logic pin_loads.tcl]

proc library {inverter_a nand_a nand_b {unit "(1,pf)"}} {
    return "library (nokit) {
  capacitive_load_unit $unit;
  cell (nokit_inv_1) {
    pg_pin (VDD) {
      capacitance : 9.0;
    }
    pin (Y) {
      direction : \"output\";
      capacitance : 0.5;
    }
    pin (A) {
      direction : \"input\";
      capacitance : $inverter_a;
      rise_capacitance : 1.0;
    }
  }
  cell (nokit_nand2_1) {
    pin (A) {
      direction : \"input\";
      capacitance : $nand_a;
    }
    pin (B) {
      direction : \"input\";
      capacitance : $nand_b;
    }
    pin (Y) {
      direction : \"output\";
    }
  }
}
"
}

set kit {
.subckt nokit_inv_1 Y A VDD VSS
.ends
.subckt nokit_nand2_1 Y A
+ B VDD VSS
.ends
}

set netlist {
.subckt logic a b y vddd vss
xn1 n1 a vddd vss nokit_inv_1
xn2 y n1 b vddd vss nokit_nand2_1
xn3 n2 b a vddd vss nokit_nand2_1
.ends logic
}

set slow [pin_loads::liberty [library 0.002 0.003 0.004]]
set fast [pin_loads::liberty [library 0.006 0.007 0.008]]

proc value {card vddd} {
    expr [string map [list vddd $vddd] [lindex $card 2]]
}

test liberty-inputs {input pins only, in farad} -body {
    list [dict get $slow nokit_inv_1] [dict get $slow nokit_nand2_1]
} -result {{A 2e-15} {A 3e-15 B 4e-15}}

test liberty-femtofarad {a load unit in femtofarad scales by 1e-15} -body {
    dict get [pin_loads::liberty [library 2 3 4 "(1,ff)"]] nokit_inv_1 A
} -result 2e-15

test liberty-no-unit {a file without a load unit fails} -body {
    pin_loads::liberty "cell (x) {\n pin (A) {\n direction : input;\n capacitance : 1;\n }\n}"
} -returnCodes error -match glob -result {*capacitive_load_unit*}

test liberty-garbled {a capacitance that is not a number fails} -body {
    pin_loads::liberty [library abc 0.003 0.004]
} -returnCodes error -match glob -result {*not a number*}

test cards-ports {only pins on ports are loaded, each at its own cell pin} -body {
    set cards [pin_loads::cards $netlist $kit logic [list [list 1.08 $slow] [list 1.32 $fast]]]
    lmap card $cards {lrange $card 0 1}
} -result {{cn1_a a} {cn2_b b} {cn3_a b} {cn3_b a}}

test cards-corner {each supply takes the values of its own file} -body {
    set cards [pin_loads::cards $netlist $kit logic [list [list 1.08 $slow] [list 1.32 $fast]]]
    set card [lindex $cards 1]
    list [value $card 1.08] [value $card 1.32]
} -result {4e-15 8e-15}

test cards-order {corners given in either order read the same} -body {
    set forward [pin_loads::cards $netlist $kit logic [list [list 1.08 $slow] [list 1.32 $fast]]]
    set backward [pin_loads::cards $netlist $kit logic [list [list 1.32 $fast] [list 1.08 $slow]]]
    expr {$forward eq $backward}
} -result 1

test cards-three {three supplies switch halfway between neighbours} -body {
    set typical [pin_loads::liberty [library 0.004 0.005 0.006]]
    set card [lindex [pin_loads::cards $netlist $kit logic \
        [list [list 1.2 $typical] [list 1.32 $fast] [list 1.08 $slow]]] 0]
    list [value $card 1.08] [value $card 1.13] [value $card 1.15] [value $card 1.2] [value $card 1.27] [value $card 1.32]
} -result {2e-15 2e-15 4e-15 4e-15 6e-15 6e-15}

test cards-missing-cell {a cell that a Liberty file lacks fails} -body {
    set other [dict remove $fast nokit_nand2_1]
    pin_loads::cards $netlist $kit logic [list [list 1.08 $slow] [list 1.32 $other]]
} -returnCodes error -match glob -result {*nokit_nand2_1 is not in a Liberty file*}

test cards-pin-count {an instance with too few nets fails} -body {
    pin_loads::cards [string map {"xn1 n1 a vddd vss" "xn1 n1 a vss"} $netlist] $kit logic [list [list 1.08 $slow]]
} -returnCodes error -match glob -result {*xn1 has 3 nets for 4 pins*}

test cards-no-subcircuit {a missing subcircuit fails} -body {
    pin_loads::cards $netlist $kit other [list [list 1.08 $slow]]
} -returnCodes error -result {key "other" not known in dictionary}

test main-file {the written subcircuit keeps the port order} -body {
    set folder [makeDirectory pin_loads]
    foreach {name text} [list logic.spice $netlist kit.spice $kit slow.lib [library 0.002 0.003 0.004]] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set out [file join $folder loads.spice]
    exec tclsh [file join $root logic pin_loads.tcl] [file join $folder logic.spice] \
        [file join $folder kit.spice] logic $out 1.08 [file join $folder slow.lib]
    set handle [open $out r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set lines
} -result {{.subckt logic_pins a b vss} {cn1_a a vss {2e-15}} {cn2_b b vss {4e-15}} {cn3_a b vss {3e-15}} {cn3_b a vss {4e-15}} {.ends logic_pins}}

test main-missing-file {a missing Liberty file fails} -body {
    set folder [makeDirectory pin_loads_missing]
    catch {exec tclsh [file join $root logic pin_loads.tcl] [file join $folder none.spice] \
        [file join $folder none.spice] logic [file join $folder out.spice] 1.08 [file join $folder none.lib]}
} -result 1

cleanupTests
