package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib measure.tcl]

proc run_post {script files} {
    set folder [makeDirectory shrun[incr ::runs]]
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $::root bench post $script] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $failed $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc listing {{map {}}} {
    set handle [open [file join $::root tests cases sh_noise_listing.txt] r]
    set text [read $handle]
    close $handle
    return [string map $map $text]
}

proc ranked {parts} {
    lmap row [dict get $parts devices] {format {%s %.3g} {*}$row}
}

# noise listing summed by source

test noise-sources-sum {sources add in power per device, and the device entries are ignored} -body {
    set path [makeFile [listing] listing1.txt]
    set parts [measure::noise_sources $path]
    list [format %.4g [dict get $parts total]] [format %.4g [dict get $parts sum]] {*}[ranked $parts]
} -result {0.0005 0.0005166 {xsh.xcore.xm1 0.0004} {xsh.xcore.xm2 0.0003} {xsh.xcore.xrf1 0.00013} {rsource 0}}

test noise-sources-order {the ranking follows the sources, whichever device is listed first} -body {
    set path [makeFile [listing {3.2e-04 3.0e-04 _idid\ =\ 3.0e-04 _idid\ =\ 3.2e-04 2.4e-04 1.0e-04}] listing2.txt]
    set parts [measure::noise_sources $path]
    lrange [ranked $parts] 0 1
} -result {{xsh.xcore.xm2 0.00032} {xsh.xcore.xm1 0.000316}}

test noise-sources-no-total {a listing without onoise_total fails} -body {
    set path [makeFile [listing {{onoise_total = 5.0e-04} {}}] listing3.txt]
    measure::noise_sources $path
} -returnCodes error -match glob -result {*no onoise_total*}

test noise-sources-garbled {a value that is not a number fails} -body {
    set path [makeFile [listing {3.2e-04 nan}] listing4.txt]
    measure::noise_sources $path
} -returnCodes error -match glob -result {*not a noise figure*}

test noise-sources-missing {a missing listing fails} -body {
    measure::noise_sources [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no noise listing*}

test sh-noise-missing {a run folder without the noise listings fails} -body {
    lindex [run_post sh_noise.tcl {}] 0
} -result 1

# devices found by their nets in a small deck, as schematic and as renumbered

proc case_file {name {map {}}} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return [string map $map $text]
}

# the deck and its cells with names mapped, and the listing's ranking
proc lookup_case {{cells_map {}} {listing_map {}}} {
    set folder [makeDirectory lookup[incr ::runs]]
    foreach {name map} [list sh_noise_deck.sp {} sh_noise_cells.spice $cells_map] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle [case_file $name $map]
        close $handle
    }
    set listing [makeFile [listing $listing_map] listing[incr ::runs].txt]
    set flat [measure::flatten [measure::read_netlist [file join $folder sh_noise_deck.sp]]]
    return [list $flat [dict get [measure::noise_sources $listing] devices]]
}

test lookup-schematic {a switch and a resistor are found by model and nets, either end first} -body {
    lassign [lookup_case] flat ranked
    concat \
        [measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos trackb {iin h1}] \
        [measure::device_noise $flat $ranked xsh.xcore rppd {} {vssa iout}]
} -result {{xsh.xcore.xm1 0.0004} {xsh.xcore.xrf1 0.00013}}

test lookup-renumbered {a renumbered switch with source and drain swapped is the same device} -body {
    lassign [lookup_case {XM1 X7 {h1 trackb iin} {iin trackb h1} XRF1 X3} {xm1 x7 xrf1 x3}] flat ranked
    concat \
        [measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos trackb {h1 iin}] \
        [measure::device_noise $flat $ranked xsh.xcore rppd {} {iout vssa}]
} -result {{xsh.xcore.x7 0.0004} {xsh.xcore.x3 0.00013}}

test lookup-nets {inner nets take the instance path, ports the nets outside} -body {
    lassign [lookup_case] flat ranked
    lsearch -inline -index 0 [dict get $flat devices] xsh.xcore.xm1
} -result {xsh.xcore.xm1 sg13_hv_pmos {xsh.xcore.h1 trackb x vdda} {h1 trackb iin vdda}}

test lookup-continued {an instance continued past a comment keeps all its nodes} -body {
    lassign [lookup_case] flat ranked
    measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos h1 {ss iout}
} -result {{xsh.xcore.xm2 0.0003}}

test lookup-missing {a switch that the netlist does not hold fails} -body {
    lassign [lookup_case] flat ranked
    measure::device_noise $flat $ranked xsh.xcore sg13_hv_nmos track {h1 iin}
} -returnCodes error -match glob -result {*no sg13_hv_nmos in xsh.xcore with gate track between h1 and iin*}

test lookup-wrong-gate {a switch on the other phase is not the one asked for} -body {
    lassign [lookup_case] flat ranked
    measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos track {h1 iin}
} -returnCodes error -match glob -result {*no sg13_hv_pmos*}

test lookup-not-listed {a device of the netlist that the listing lacks fails} -body {
    lassign [lookup_case {} {xm1 xm9}] flat ranked
    measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos trackb {h1 iin}
} -returnCodes error -match glob -result {*xsh.xcore.xm1*missing from the noise listing*}

test lookup-silent {a device whose sources give no noise fails} -body {
    lassign [lookup_case {} {{xm2.nsg13_hv_pmos_idid = 3.0e-04} {xm2.nsg13_hv_pmos_idid = 0.0e+00}}] flat ranked
    measure::device_noise $flat $ranked xsh.xcore sg13_hv_pmos h1 {iout ss}
} -returnCodes error -match glob -result {*xsh.xcore.xm2*gives no noise*}

test lookup-no-deck {a run folder without its deck fails} -body {
    measure::read_netlist [file join [temporaryDirectory] none.sp]
} -returnCodes error -match glob -result {*no netlist*}

# acquisition against a long track phase

# 0.02 ns steps from 0 to 300 ns: a track phase from 10 to 210 ns that holds
# the final value, a hold phase, then the judged track phase from 235 to 260 ns
proc acquisition_trace {tau {creep 0.0} {long_tail 0.0}} {
    set lines {}
    for {set step 0} {$step <= 15000} {incr step} {
        set t [expr {$step * 0.02e-9}]
        set track [expr {($t >= 10e-9 && $t < 210e-9) || ($t >= 235e-9 && $t < 260e-9)}]
        set phi2 [expr {$track ? 3.3 : 0.0}]
        set phi1 [expr {!$track && $t >= 211e-9 && $t < 234e-9 ? 3.3 : 0.0}]
        if {$t < 235e-9} {
            set current [expr {20e-6 + $long_tail * ($t - 210e-9) / 20e-9}]
        } elseif {$t < 240e-9} {
            set current -60e-6
        } else {
            set current [expr {20e-6 - 80e-6 * exp(-($t - 240e-9) / $tau) - $creep * exp(-($t - 240e-9) / 100e-9)}]
        }
        set residue [expr {$t >= 211e-9 + 3e-9 && $t < 260e-9 ? -10e-6 : -50e-6}]
        set mark [expr {$t >= 240e-9 ? 1.0 : 0.0}]
        lappend lines "$t $current $t $phi2 $t $phi1 $t $residue $t $mark"
    }
    return [join $lines \n]\n
}

test acquisition-one-pole {a 1 ns pole after 5 ns of overload settles 80 uA to 20 nA in 5 + ln(4000) ns} -body {
    set trace [acquisition_trace 1e-9]
    set rows [lmap line [split [string trim $trace] \n] {regexp -all -inline {\S+} $line}]
    set result [measure::acquisition [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] 1.65 20e-9]
    list [expr {abs([dict get $result settle] - 5e-9 - 1e-9 * log(4000)) < 0.05e-9}] [dict get $result settled] [format %.2f [expr {[dict get $result final] * 1e6}]]
} -result {1 1 20.00}

test acquisition-creeping {a tail still 80 nA off and creeping at the end of its phase reads as not settled} -body {
    set trace [acquisition_trace 1e-9 0.1e-6]
    set rows [lmap line [split [string trim $trace] \n] {regexp -all -inline {\S+} $line}]
    set result [measure::acquisition [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] 1.65 20e-9]
    list [format %.1f [expr {[dict get $result settle] * 1e9}]] [dict get $result settled]
} -result {25.0 0}

# the same trace with a clock kick in the 0.3 ns before the hold edge: phi2
# overshoots by 60 mV and the output by 40 nA
proc kicked_trace {trace} {
    join [lmap line [split [string trim $trace] \n] {
        lassign $line t current b phi2 d e f g h mark
        if {$t >= 259.7e-9 && $t < 260e-9} {
            set phi2 3.36
            set current [expr {$current - 40e-9}]
        }
        list $t $current $b $phi2 $d $e $f $g $h $mark
    }] \n
}

test acquisition-hold-edge {the kick of the hold edge is left out, and the window ends where the phase leaves its level} -body {
    set trace [kicked_trace [acquisition_trace 1e-9]]
    set rows [lmap line [split $trace \n] {regexp -all -inline {\S+} $line}]
    set result [measure::acquisition [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] 1.65 20e-9]
    list [expr {abs([dict get $result settle] - 5e-9 - 1e-9 * log(4000)) < 0.05e-9}] [dict get $result settled] [format %.2f [expr {[dict get $result edge] * 1e9}]]
} -result {1 1 259.68}

test acquisition-hold-edge-creeping {a creeping tail still reads as not settled with a kicked hold edge} -body {
    set trace [kicked_trace [acquisition_trace 1e-9 0.1e-6]]
    set rows [lmap line [split $trace \n] {regexp -all -inline {\S+} $line}]
    set result [measure::acquisition [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] 1.65 20e-9]
    dict get $result settled
} -result 0

test hold-edge-early {a phase that leaves its level long before the edge fails} -body {
    set times {}
    set phase {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 0.02e-9}]
        lappend phase [expr {$step < 800 ? 3.3 : ($step < 950 ? 3.0 : 0.0)}]
    }
    measure::hold_edge $times $phase 19.0e-9
} -returnCodes error -match glob -result {*leaves its level*}

test acquisition-long-phase-moving {a long track phase whose output still moves fails} -body {
    set trace [acquisition_trace 1e-9 0.0 1e-6]
    set rows [lmap line [split [string trim $trace] \n] {regexp -all -inline {\S+} $line}]
    measure::acquisition [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] 1.65 20e-9
} -returnCodes error -match glob -result {*still moves*}

test sh-acq-post {the post script reads the dac switch and the acquisition} -body {
    set result [run_post sh_acq.tcl [list sh_acq.txt [acquisition_trace 1e-9]]]
    list [lindex $result 0] [format %.2f [figure [lindex $result 1] dac_switch_ns]] [expr {abs([figure [lindex $result 1] acquisition_ns] - 5 - log(4000)) < 0.05}]
} -result {0 3.00 1}

test sh-acq-short-overload {an overload that ends before the dac has switched fails} -body {
    set trace [acquisition_trace 1e-9]
    set short [join [lmap line [split [string trim $trace] \n] {
        lassign $line t a b c d e f g h mark
        set mark [expr {$t >= 236e-9 ? 1.0 : 0.0}]
        list $t $a $b $c $d $e $f $g $h $mark
    }] \n]
    lindex [run_post sh_acq.tcl [list sh_acq.txt $short\n]] 0
} -result 1

test sh-acq-garbled {a garbled trace fails} -body {
    lindex [run_post sh_acq.tcl [list sh_acq.txt "0 1 2\n"]] 0
} -result 1

cleanupTests
