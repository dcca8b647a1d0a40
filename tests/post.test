package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# run a post script on files written into a fresh run folder
proc run_post {script files {environment {}}} {
    set folder [makeDirectory run[incr ::runs]]
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    foreach {key value} $environment {
        set ::env($key) $value
    }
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

# bias start-up, three supply ramps

proc ramps {settles {final 10e-6}} {
    set lines {}
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 10e-9}]
        set row {}
        foreach settle $settles ends $final {
            if {$ends eq ""} { set ends 10e-6 }
            set supply [expr {min(3.3, 3.3 * $t / 100e-9)}]
            # current jumps to its final value once settled
            set current [expr {$t < $settle ? 0.5 * $ends : $ends}]
            lappend row $t $supply $t $current
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

test bias-worst-either-order {the slowest of the three ramps is reported, wherever it is} -body {
    set first [run_post bias_start.tcl [list bias_start.txt [ramps {1.5e-6 0.5e-6 0.7e-6}]]]
    set last [run_post bias_start.tcl [list bias_start.txt [ramps {0.5e-6 0.7e-6 1.5e-6}]]]
    list [lindex $first 0] [format %.2f [figure [lindex $first 1] settle_us]] [lindex $last 0] [format %.2f [figure [lindex $last 1] settle_us]]
} -result {0 1.41 0 1.41}

test bias-never-starts {an output that never starts reads the run after 90 % of the supply} -body {
    set result [run_post bias_start.tcl [list bias_start.txt [ramps {0.5e-6 0.5e-6 0.5e-6} {10e-6 0 10e-6}]]]
    format %.2f [figure [lindex $result 1] settle_us]
} -result 3.91

test bias-missing {a missing waveform file fails} -body {
    lindex [run_post bias_start.tcl {}] 0
} -result 1

# input transconductor loop, three input levels

proc loop_file {pole} {
    set lines {}
    for {set decade 3.0} {$decade <= 10} {set decade [expr {$decade + 0.02}]} {
        set f [expr {pow(10, $decade)}]
        # T = 1e4 / ((1 + j f/1e3)(1 + j f/pole))
        set ar [expr {1 - $f * $f / (1e3 * $pole)}]
        set ai [expr {$f / 1e3 + $f / $pole}]
        set den [expr {$ar * $ar + $ai * $ai}]
        lappend lines "$f [expr {1e4 * $ar / $den}] $f [expr {-1e4 * $ai / $den}]"
    }
    return [join $lines \n]\n
}

test vi-worst-either-order {the smallest margin of the three levels is reported, wherever it is} -body {
    set low [run_post vi_loop.tcl [list vi_loop_low.txt [loop_file 1e7] vi_loop_mid.txt [loop_file 1e8] vi_loop_high.txt [loop_file 1e8]]]
    set high [run_post vi_loop.tcl [list vi_loop_low.txt [loop_file 1e8] vi_loop_mid.txt [loop_file 1e8] vi_loop_high.txt [loop_file 1e7]]]
    list [format %.0f [figure [lindex $low 1] phase_margin_deg]] [format %.0f [figure [lindex $high 1] phase_margin_deg]]
} -result {52 52}

test vi-garbled {a garbled loop file fails} -body {
    lindex [run_post vi_loop.tcl [list vi_loop_low.txt "1 2 3\n" vi_loop_mid.txt [loop_file 1e8] vi_loop_high.txt [loop_file 1e8]]] 0
} -result 1

test sh-loop-worst-either-order {the smallest margin of the four cases is reported, wherever it is} -body {
    set first [run_post sh_loop.tcl [list sh_loop_low.txt [loop_file 1e7] sh_loop_mid.txt [loop_file 1e8] sh_loop_high.txt [loop_file 1e8] sh_loop_hold.txt [loop_file 1e8]]]
    set last [run_post sh_loop.tcl [list sh_loop_low.txt [loop_file 1e8] sh_loop_mid.txt [loop_file 1e8] sh_loop_high.txt [loop_file 1e8] sh_loop_hold.txt [loop_file 1e7]]]
    list [format %.0f [figure [lindex $first 1] phase_margin_deg]] [format %.0f [figure [lindex $last 1] phase_margin_deg]]
} -result {52 52}

test sh-loop-missing {a missing case fails} -body {
    lindex [run_post sh_loop.tcl [list sh_loop_low.txt [loop_file 1e8]]] 0
} -result 1

# s/h linearity: held samples with a known cubic

proc held_trace {c3} {
    set pi [expr {acos(-1.0)}]
    set amplitude 17.8e-6
    set lines {}
    set worst 0.0
    for {set step 0} {$step <= 5040} {incr step} {
        # integer steps of 0.5 ns keep the edges exact
        set t [expr {$step * 0.5e-9}]
        set cycle [expr {($step - 11) / 100}]
        set edge [expr {5.5e-9 + $cycle * 50e-9}]
        set phi1 [expr {($step - 11) % 100 < 50 ? 3.3 : 0.0}]
        set s [expr {$amplitude * sin(2 * $pi * 1e6 * $edge)}]
        lappend lines "$t [expr {$s + $c3 * $s * $s * $s}] $t $phi1"
        if {$cycle >= 10} {
            set worst [expr {max($worst, abs(sin(3 * 2 * $pi * 1e6 * $edge)))}]
        }
    }
    set expected [expr {100 * $c3 * pow($amplitude, 3) / 4 * $worst / 20e-6}]
    return [list [join $lines \n]\n $expected]
}

test sh-lin-known-cubic {a held cubic reads its own third-harmonic residual} -body {
    lassign [held_trace [expr {0.004 / 17.8e-6 / 17.8e-6}]] text expected
    set result [run_post sh_lin.tcl [list sh_lin.txt $text]]
    expr {abs([figure [lindex $result 1] deviation_pct] / $expected - 1) < 0.01}
} -result 1

test sh-lin-linear {a linear held trace reads almost nothing} -body {
    lassign [held_trace 0.0] text expected
    set result [run_post sh_lin.tcl [list sh_lin.txt $text]]
    expr {[figure [lindex $result 1] deviation_pct] < 0.001}
} -result 1

test sh-lin-short {a run with too few hold phases fails} -body {
    lindex [run_post sh_lin.tcl [list sh_lin.txt "0 0 0 0\n1e-9 0 1e-9 3.3\n2e-9 0 2e-9 0\n"]] 0
} -result 1

# whole-circuit ramp

proc adc_trace {order {start 20}} {
    set period 50e-9
    set first 5.5e-9
    set lines {}
    set last [expr {int(($first + ($start + 50) * $period) / 1e-9)}]
    for {set step 0} {$step <= $last} {incr step} {
        set t [expr {$step * 1e-9}]
        # sample whose code the output register shows at t
        set shown [expr {int(floor(($t - $first - 2e-9) / $period)) - 2}]
        if {$shown < $start} {
            set code 0
        } elseif {$shown <= $start + 40} {
            set code [expr {min(7, int(($shown - $start) * 8 / 41.0))}]
        } else {
            set code [expr {$shown >= $start + 44 ? 7 : 0}]
        }
        set row {}
        foreach bit $order {
            lappend row $t [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

test adc-clean {an ideal 3-bit trace has no faults} -body {
    set result [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2}] adc_start.txt "20\n"] {SIGNOFF_VDDD 1.2}]
    list [lindex $result 0] [figure [lindex $result 1] faults] [figure [lindex $result 1] latency_misses]
} -result {0 0 0}

test adc-late-start {the ramp start comes from the run} -body {
    set result [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2} 40] adc_start.txt "40\n"] {SIGNOFF_VDDD 1.2}]
    list [lindex $result 0] [figure [lindex $result 1] faults]
} -result {0 0}

test adc-start-mismatch {a trace read with the wrong ramp start shows faults} -body {
    set result [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2} 40] adc_start.txt "20\n"] {SIGNOFF_VDDD 1.2}]
    expr {[figure [lindex $result 1] faults] > 0}
} -result 1

test adc-swapped-bits {bits written in the wrong order show as faults} -body {
    set result [run_post adc.tcl [list adc_codes.txt [adc_trace {2 1 0}] adc_start.txt "20\n"] {SIGNOFF_VDDD 1.2}]
    expr {[figure [lindex $result 1] faults] > 0}
} -result 1

test adc-missing {a missing code file fails} -body {
    lindex [run_post adc.tcl [list adc_start.txt "20\n"] {SIGNOFF_VDDD 1.2}] 0
} -result 1

test adc-missing-start {a missing ramp start fails} -body {
    lindex [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2}]] {SIGNOFF_VDDD 1.2}] 0
} -result 1

test adc-garbled-start {a ramp start that is not a count fails} -body {
    lindex [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2}] adc_start.txt "40.5\n"] {SIGNOFF_VDDD 1.2}] 0
} -result 1

test adc-exponent-start {a ramp start written with an exponent is read} -body {
    set result [run_post adc.tcl [list adc_codes.txt [adc_trace {0 1 2} 40] adc_start.txt "4.000000000e+01\n"] {SIGNOFF_VDDD 1.2}]
    list [lindex $result 0] [figure [lindex $result 1] faults]
} -result {0 0}

# converter power-up

# powerup.sp files, each current {final step tau} beside the scale, supply
# from zero
proc powerup_run {currents} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 10e-9}]
        set row [list $t [expr {$k == 0 ? 0.0 : 3.3}]]
        foreach current $currents {
            lassign $current final step tau
            lappend row $t [expr {$final + $step * exp(-$t / $tau)}]
        }
        lappend rows [join $row]
    }
    set point [list 3.3 3.3]
    foreach current $currents {
        lappend point 3.3 [lindex $current 0]
    }
    return [list powerup_op.txt [join $point]\n powerup.txt [join $rows \n]\n]
}

proc powerup_currents {vi unit} {
    list $vi $unit $unit {-20e-6 5e-6 0.1e-6} {10e-6 -5e-6 0.1e-6} {-10e-6 5e-6 0.1e-6} {60e-6 -10e-6 0.1e-6} {100e-6 -10e-6 0.1e-6}
}

test powerup-figures {the figure is the slowest current, and vi is also given alone} -body {
    set output [lindex [run_post powerup.tcl [powerup_run [powerup_currents {0 5e-6 0.4e-6} {20e-6 -20e-6 0.2e-6}]]] 1]
    lmap name {ready_us vi_us blocks_us} {format %.3f [figure $output $name]}
} -result {2.209 2.209 1.382}

test powerup-blocks-slowest {a slow dac unit sets the figure over a fast vi} -body {
    set output [lindex [run_post powerup.tcl [powerup_run [powerup_currents {0 5e-6 0.1e-6} {20e-6 -20e-6 0.3e-6}]]] 1]
    lmap name {ready_us blocks_us} {format %.3f [figure $output $name]}
} -result {2.072 2.072}

test powerup-dead-bias {a dac unit without current at the operating point fails} -body {
    lindex [run_post powerup.tcl [powerup_run [powerup_currents {0 5e-6 0.1e-6} {0 0 0.1e-6}]]] 0
} -result 1

test powerup-missing {a missing run file fails and prints no figure} -body {
    lassign [powerup_run [powerup_currents {0 5e-6 0.1e-6} {20e-6 -20e-6 0.2e-6}]] name point
    set result [run_post powerup.tcl [list $name $point]]
    list [lindex $result 0] [regexp {ready_us} [lindex $result 1]]
} -result {1 0}

cleanupTests
