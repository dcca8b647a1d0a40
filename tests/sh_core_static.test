package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_post {text} {
    set folder [makeDirectory corerun[incr ::runs]]
    if {$text ne ""} {
        set handle [open [file join $folder sh_core_static.txt] w]
        puts -nonewline $handle $text
        close $handle
    }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $::root bench post sh_core_static.tcl] 2>@1} output]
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

# sweep of -20 to +20 uA in 2 uA steps through a given transfer
proc sweep {transfer} {
    set text ""
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {$k * 2e-6}]
        append text "$x [apply [list x $transfer] $x]\n"
    }
    return $text
}

# on this grid a square term a x^2 leaves a (400 - 146.67) uA^2 at both ends after the fit
test static-square {a square term reads its own end residual} -body {
    set result [run_post [sweep {expr {-0.995 * $x + 30e-9 + 15.79 * $x * $x}}]]
    expr {abs([figure [lindex $result 1] deviation_pct] / 0.02 - 1) < 0.01}
} -result 1

test static-gain-sign {an inverting gain of 0.99 reads -1 %, one of 1.01 reads +1 %} -body {
    set low [run_post [sweep {expr {-0.99 * $x}}]]
    set high [run_post [sweep {expr {1.01 * $x}}]]
    list [format %.3f [figure [lindex $low 1] gain_error_pct]] [format %.3f [figure [lindex $high 1] gain_error_pct]]
} -result {-1.000 1.000}

test static-either-end {one point off by 10 nA reads the same at either end of the sweep} -body {
    set first [run_post [sweep {expr {$x + ($x < -19e-6 ? 10e-9 : 0)}}]]
    set last [run_post [sweep {expr {$x + ($x > 19e-6 ? 10e-9 : 0)}}]]
    set a [figure [lindex $first 1] deviation_pct]
    set b [figure [lindex $last 1] deviation_pct]
    expr {$a == $b && $a > 0.04 && $a < 0.05}
} -result 1

test static-missing {no data file fails} -body {
    lindex [run_post ""] 0
} -result 1

test static-garbled {a line that is no number fails} -body {
    set lines [split [sweep {expr {$x}}] \n]
    lindex [run_post [join [lreplace $lines 3 3 "-1.4e-05 -1.4e-05x"] \n]] 0
} -result 1

test static-short {a sweep that stops short of full scale fails} -body {
    set text [join [lrange [split [sweep {expr {$x}}] \n] 0 9] \n]
    lindex [run_post $text\n] 0
} -result 1

cleanupTests
