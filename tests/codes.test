package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib codes.tcl]

test sample-weights {bit 0 is the first trace, and levels above the threshold read 1} -body {
    codes::sample {0 1 2 3} {{0 1.2 0 1.2} {0 0 1.2 1.2} {1.2 0 0 1.2}} {0 1 2 3} 0.6
} -result {4 1 2 7}

test sample-between-points {an instant between points takes the point before it} -body {
    codes::sample {0 1 2} {{0 1.2 0}} {0.5 1.5} 0.6
} -result {0 1}

test sample-outside {an instant outside the run fails} -body {
    codes::sample {0 1} {{0 1}} {2} 0.6
} -returnCodes error -match glob -result {*outside the run*}

test sample-garbled {a trace of other length fails} -body {
    codes::sample {0 1 2} {{0 1}} {1} 0.6
} -returnCodes error -match glob -result {*differ in length*}

test ramp-clean {a full monotonic ramp has no faults} -body {
    codes::ramp_faults {0 0 1 2 2 3 4 5 6 7 7} 8
} -result {missing 0 decreases 0}

test ramp-missing {a skipped code counts once} -body {
    codes::ramp_faults {0 1 2 4 5 6 7} 8
} -result {missing 1 decreases 0}

test ramp-decrease {a step down counts, wherever it falls} -body {
    list [codes::ramp_faults {0 1 0 1 2 3 4 5 6 7} 8] [codes::ramp_faults {0 1 2 3 4 5 6 7 6 7} 8]
} -result {{missing 0 decreases 1} {missing 0 decreases 1}}

test latency-right {a marker seen exactly two samples later is no miss} -body {
    codes::latency_misses {0 0 0 0 0 7 7 7} 3 2 0 7
} -result 0

test latency-early-late {one sample early or late is a miss either way} -body {
    list [codes::latency_misses {0 0 0 0 7 7 7 7} 3 2 0 7] [codes::latency_misses {0 0 0 0 0 0 7 7} 3 2 0 7]
} -result {1 1}

test latency-no-room {a marker too near the end fails} -body {
    codes::latency_misses {0 0 0 7} 2 2 0 7
} -returnCodes error -match glob -result {*no room*}

cleanupTests
