package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib measure.tcl]

set pi [expr {acos(-1.0)}]
set full_scale 20e-6

proc samples {count rate} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k / $rate}]
    }
    return $times
}

proc write_file {name text} {
    set path [makeFile $text $name]
    return $path
}

# sine fit with a free sampling delay

test sine-delayed-copy {a linear copy sampled 2 ns late fits under 0.005 % of full scale} -body {
    set times [samples 40 20e6]
    set values {}
    foreach t $times {
        lappend values [expr {-0.98 * 17.8e-6 * sin(2 * $pi * 1e6 * ($t - 2e-9)) + 1.3e-6}]
    }
    set fit [measure::sine_fit $times $values 1e6]
    expr {100 * [dict get $fit max_residual] / $full_scale < 0.005}
} -result 1

test sine-delay-sign {the fitted delay has the sign of the lag} -body {
    set times [samples 40 20e6]
    set values {}
    foreach t $times {
        lappend values [expr {17.8e-6 * sin(2 * $pi * 1e6 * ($t - 2e-9))}]
    }
    format %.3f [expr {[dict get [measure::sine_fit $times $values 1e6] delay] * 1e9}]
} -result 2.000

test sine-known-cubic {a cubic term reads its own third-harmonic peak, c3 A^3 / 4} -body {
    set times [samples 40 20e6]
    set amplitude 17.8e-6
    set c3 [expr {0.01 / $amplitude / $amplitude}]
    set values {}
    foreach t $times {
        set s [expr {$amplitude * sin(2 * $pi * 1e6 * $t)}]
        lappend values [expr {$s + $c3 * $s * $s * $s}]
    }
    set expected [expr {$c3 * pow($amplitude, 3) / 4}]
    set fit [measure::sine_fit $times $values 1e6]
    format %.6f [expr {[dict get $fit max_residual] / $expected}]
} -result 1.000000

test sine-gain-factor {gain and offset come back, not half or double} -body {
    set times [samples 40 20e6]
    set values {}
    foreach t $times {
        lappend values [expr {2e-6 + 10e-6 * sin(2 * $pi * 1e6 * $t)}]
    }
    set fit [measure::sine_fit $times $values 1e6]
    list [format %.4f [expr {[dict get $fit amplitude] * 1e6}]] [format %.4f [expr {[dict get $fit offset] * 1e6}]]
} -result {10.0000 2.0000}

test sine-worst-either-sign {the largest residual is found whether it is positive or negative, first or last} -body {
    set times [samples 40 20e6]
    set results {}
    foreach spike {1e-7 -1e-7} where {3 36} {
        set values {}
        set k 0
        foreach t $times {
            set v [expr {5e-6 * sin(2 * $pi * 1e6 * $t)}]
            if {$k == $where} { set v [expr {$v + $spike}] }
            if {$k == 39 - $where} { set v [expr {$v - $spike / 2}] }
            lappend values $v
            incr k
        }
        set fit [measure::sine_fit $times $values 1e6]
        lappend results [expr {[dict get $fit max_residual] > 0.8e-7 && [dict get $fit max_residual] < 1e-7}]
    }
    set results
} -result {1 1}

test sine-too-few {too few samples fail} -body {
    measure::sine_fit {0 1e-8} {1 2} 1e6
} -returnCodes error -match glob -result {*at least 4*}

test sine-garbled {a value that is no number fails} -body {
    measure::sine_fit {0 1e-8 2e-8 3e-8} {1 x 2 3} 1e6
} -returnCodes error -match glob -result {*not a number*}

# line fit

test line-slope-sign {a falling line reads its negative slope and offset} -body {
    set fit [measure::line_fit {-2 -1 0 1 2} {7 5 3 1 -1}]
    list [dict get $fit slope] [dict get $fit offset]
} -result {-2.0 3.0}

test line-unequal-lengths {lists of unequal length fail} -body {
    measure::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*equal length*}

# slope across segments

test segment-residue {an ideal 1.5-bit residue reads a slope of 2 and its dac steps} -body {
    set x {-18 17 -14 13 -9 9 -3 3}
    set groups {}
    set y {}
    foreach value $x {
        set d [expr {($value > -5) + ($value > 5)}]
        lappend groups $d
        lappend y [expr {2.004 * $value - 20 * ($d - 1)}]
    }
    set fit [measure::segment_fit $x $groups $y]
    list [format %.4f [dict get $fit slope]] [format %.3f [dict get $fit offsets 0]] [format %.3f [dict get $fit offsets 2]]
} -result {2.0040 20.000 -20.000}

test segment-too-few {more parameters than points fail} -body {
    measure::segment_fit {1 2 3} {0 1 2} {1 2 3}
} -returnCodes error -match glob -result {*parameters*}

# crossings

test crossings-edges {rising and falling crossings are told apart and interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    list [measure::crossings $times $values 1 rise] [measure::crossings $times $values 1 fall]
} -result {0.5 2.5}

test crossings-bad-edge {an edge other than rise or fall fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# window

test window-ends {both ends of the window are kept, in order, with their values} -body {
    measure::window {0 1 2 3 4} {a b c d e} 1 3
} -result {{1 2 3} {b c d}}

test window-empty {a window between the points is empty} -body {
    measure::window {0 1 2} {5 6 7} 1.2 1.8
} -result {{} {}}

# settling time

proc exponential {tau step start stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.05e-9}]} {
        lappend times $t
        lappend values [expr {$t < $start ? 60e-6 : -20e-6 + 80e-6 * exp(-($t - $start) / $tau)}]
    }
    return [list $times $values]
}

test settle-exponential {one pole of 2 ns settles 80 uA to 20 nA in 2 ns ln(4000)} -body {
    lassign [exponential 2e-9 80e-6 5e-9 60e-9] times values
    set measured [measure::settling_time $times $values -20e-6 20e-9 5e-9]
    expr {abs($measured - 2e-9 * log(4000)) < 0.05e-9}
} -result 1

test settle-rising-and-falling {a rising and a falling step of the same size give the same time} -body {
    lassign [exponential 1e-9 80e-6 5e-9 40e-9] times values
    set mirrored {}
    foreach v $values { lappend mirrored [expr {-$v}] }
    format %.3f [expr {1e9 * ([measure::settling_time $times $values -20e-6 20e-9 5e-9] - [measure::settling_time $times $mirrored 20e-6 20e-9 5e-9])}]
} -result 0.000

test settle-never {a trace still outside the band at the end reads the whole run after the start} -body {
    format %.1f [expr {1e9 * [measure::settling_time {0 1e-9 2e-9 3e-9} {0 1 1 1} 0 0.1 1e-9]}]
} -result 2.0

test settle-no-data {no data after the start fails} -body {
    measure::settling_time {0 1e-9} {0 0} 0 0.1 5e-9
} -returnCodes error -match glob -result {*no data after*}

# phase margin

proc two_pole {gain p1 p2} {
    set freqs {}
    set re {}
    set im {}
    for {set decade 0.0} {$decade <= 10} {set decade [expr {$decade + 0.01}]} {
        set f [expr {pow(10, $decade)}]
        # T = A / ((1 + j f/p1)(1 + j f/p2))
        set ar [expr {1 - $f * $f / ($p1 * $p2)}]
        set ai [expr {$f / $p1 + $f / $p2}]
        set den [expr {$ar * $ar + $ai * $ai}]
        lappend freqs $f
        lappend re [expr {$gain * $ar / $den}]
        lappend im [expr {-$gain * $ai / $den}]
    }
    return [list $freqs $re $im]
}

test pm-two-pole {a loop with its second pole at the unity frequency has 45 deg less 0.6} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs re im
    set result [measure::phase_margin $freqs $re $im]
    list [format %.0f [dict get $result pm_deg]] [format %.2f [expr {[dict get $result unity_hz] / 1e6}]]
} -result {52 7.86}

test pm-inverted-sign {a loop gain that is negative at low frequency fails} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs re im
    set negative {}
    foreach x $re { lappend negative [expr {-$x}] }
    set flipped {}
    foreach y $im { lappend flipped [expr {-$y}] }
    measure::phase_margin $freqs $negative $flipped
} -returnCodes error -match glob -result {*negative at the lowest*}

test pm-no-crossing {a loop gain that never falls through 1 fails} -body {
    measure::phase_margin {1 10 100} {100 90 80} {0 0 0}
} -returnCodes error -match glob -result {*never falls*}

# noise integration

test psd-white {white noise of 1e-22 A2/Hz over 1 MHz is 10 nA} -body {
    format %.4f [expr {1e9 * [measure::integrate_psd {1e3 1e4 1e5 1e6 1e7} {1e-22 1e-22 1e-22 1e-22 1e-22} 1e3 1.001e6]}]
} -result 10.0000

test psd-flicker {1/f noise integrates to its logarithm} -body {
    set freqs {1e3 1e4 1e5 1e6}
    set psd {}
    foreach f $freqs { lappend psd [expr {1e-18 / $f}] }
    format %.6f [expr {pow([measure::integrate_psd $freqs $psd 1e3 1e6], 2) / (1e-18 * log(1e3))}]
} -result 1.000000

test psd-band-outside {a band outside the sweep fails} -body {
    measure::integrate_psd {1e3 1e4} {1 1} 1e2 1e4
} -returnCodes error -match glob -result {*outside the sweep*}

# tables from files

test table-read {a two-column file reads back} -body {
    set path [write_file good.dat "0 1.5\n1e-9 -2.5e-6\n"]
    measure::read_table $path 2
} -result {{0.0 1.5} {1e-9 -2.5e-6}}

test table-missing {a missing file fails} -body {
    measure::read_table /nonexistent/nothing.dat 2
} -returnCodes error -match glob -result {*no data file*}

test table-garbled {a short or non-numeric line fails} -body {
    set path [write_file bad.dat "0 1.5\n1e-9\n"]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*has 1 columns*}

test table-nan {nan is not a number} -body {
    set path [write_file nan.dat "0 nan\n"]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*not a number*}

test table-empty {an empty file fails} -body {
    set path [write_file empty.dat ""]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*no data*}

cleanupTests
