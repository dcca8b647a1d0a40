package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib merge_fingers.tcl]

set subckt ".subckt cell a b c vssa"
set ends ".ends cell"

test merge-flipped {two fingers that share a drain join with their areas in the drain's order} -body {
    set lines [list $subckt \
        "X0 a g b vssa sg13_hv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.5u pre_layout=0" \
        "X1 b g a vssa sg13_hv_nmos ad=3p pd=30u as=4p ps=40u w=10u l=0.5u pre_layout=0" $ends]
    lindex [merge_fingers $lines] 1
} -result {X0 a g b vssa sg13_hv_nmos w=20u l=0.5u ng=2 ad=5p as=5p pd=50u ps=50u pre_layout=0}

test merge-kept-apart {fingers on another gate or of another length stay apart} -body {
    set lines [list $subckt \
        "X0 a g b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.5u" \
        "X1 a h b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.5u" \
        "X2 a g b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=1u" $ends]
    llength [merge_fingers $lines]
} -result 5

test merge-other-lines {capacitors and resistors pass unchanged in their place} -body {
    set lines [list $subckt "Cw0 a b 1.5e-15" "X5 a b vssa rppd l=9.62u w=0.5u" $ends]
    expr {[merge_fingers $lines] eq $lines}
} -result 1

test merge-garbled {a size that is no number fails} -body {
    merge_fingers [list $subckt "X0 a g b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=ten l=0.5u" $ends]
} -returnCodes error -match glob -result {*not a value*}

test merge-missing-size {a device without its areas fails} -body {
    merge_fingers [list $subckt "X0 a g b vssa sg13_hv_nmos w=10u l=0.5u" $ends]
} -returnCodes error -match glob -result {*has no ad*}

cleanupTests
