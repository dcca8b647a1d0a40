drc off
snap internal
source [file join [file dirname [file normalize [info script]]] lib draw.tcl]
load dac_draw

# row 1 runs ABBA and row 2 BAAB between dummies, with a reference quarter at each end
set rows {
    {D R A B B A R D}
    {D R B A A B R D}
}
set quarter_drain {D vdda A xlo B xhi R xref}
set quarter_name {A MPlo B MPhi R MPref}

set pitch 25.0
set left 10.0
set right [expr {$left + 8 * $pitch}]

channel C 24.8 {iout dump sel_lo sel_lob sel_hi sel_hib ibias slo shi xlo xhi xref vbp}
channel M 42.5 {vbp xref xhi xlo vdda}
channel T 73.8 {vbp xref xhi xlo vdda}

# the cascodes and switches sit in row 3, the resistor beside them
set row3 {
    MPrefc cascode {xref ibias vbp}
    MPrefd cascode {xref ibias vbp}
    MPCloa cascode {xlo ibias slo}
    MPClob cascode {xlo ibias slo}
    MPSloo switch {slo sel_lo iout}
    MPSlod switch {slo sel_lob dump}
    MPChia cascode {xhi ibias shi}
    MPChib cascode {xhi ibias shi}
    MPShio switch {shi sel_hi iout}
    MPShid switch {shi sel_hib dump}
}

# unit and reference array
# the terminal offsets from each device centre are those of the kit generator's drawing
foreach row $rows index {0 1} {
    set bottom [expr {$index == 0 ? 61.0 : 49.0}]
    set channel_name [expr {$index == 0 ? "T" : "M"}]
    set side [expr {$index == 0 ? 1 : -1}]
    foreach quarter $row column {0 1 2 3 4 5 6 7} {
        set x [expr {$left + $column * $pitch}]
        if {$quarter eq "D"} {
            set instance dummy[expr {$index * 8 + $column}]
        } else {
            set instance [dict get $quarter_name $quarter][incr serial($quarter)]
        }
        lassign [device sg13_hv_pmos $instance 10 22 $x $bottom] xc yc
        set drain [dict get $quarter_drain $quarter]
        set gate [expr {$quarter eq "D" ? "vdda" : "vbp"}]
        tie [expr {$xc - 11.19}] $yc $channel_name $drain
        tie $xc [expr {$yc + $side * 5.22}] $channel_name $gate
        tie [expr {$xc + 11.19}] $yc $channel_name vdda
    }
}

# cascodes and switches
set x $left
foreach {instance kind nets} $row3 {
    lassign $nets source gate drain
    if {$kind eq "cascode"} {
        lassign [device sg13_hv_pmos $instance 16 1 $x 5.0] xc yc
        tie [expr {$xc - 0.69}] $yc C $drain
        tie $xc [expr {$yc + 8.22}] C $gate
        tie [expr {$xc + 0.69}] $yc C $source
    } else {
        lassign [device sg13_hv_pmos $instance 4 0.45 $x 5.0 botc 0] xc yc
        set yg [expr {$yc + 2.22}]
        # the gate contact is too narrow for a via beside the drain and source vias, so it is led out to the left
        rect metal1 [expr {$xc - 1.55}] [expr {$yg - 0.08}] $xc [expr {$yg + 0.08}]
        tie [expr {$xc - 0.415}] $yc C $drain
        tie [expr {$xc - 1.4}] $yg C $gate
        tie [expr {$xc + 0.415}] $yc C $source
    }
    set x [expr {$x + 4.0}]
}

# cascode bias resistor, turned to lie along the row
box [um 60] [um 0] [um 60] [um 0]
magic::gencell sg13g2::rppd Rcas w 0.5 l 45 m 1 nx 1 bar 0 guard 0
select cell Rcas
clockwise 90
select cell Rcas
move to [um 60] [um 6.5]
select cell Rcas
lassign [box values] rx0 y0 rx1 y1
select clear
set ry [expr {($y0 + $y1) * 0.5}]
tie [expr {$rx0 + 0.37}] $ry C ibias
tie [expr {$rx1 - 0.37}] $ry C vbp

# buses, straps and taps
buses 1.5 {slo shi}
strap 2.0 vdda {3.2 41.0 80.4}
strap 3.2 vbp
strap 4.4 xlo
strap 5.6 xhi
strap 6.8 xref
foreach y {2.8 40.6 80.0} {
    tap hvnsc 1.2 [expr {$right - 0.2}] $y
    stack 2.0 [expr {$y + 0.4}]
}
rect nwell 0.5 2.0 [expr {$right + 0.5}] 81.6
tap hvpsc 1.0 $right 0.0

# ports
set y [bus_y T vdda]
pin vdda metal2 1 1.5 [expr {$y - 0.3}] 2.5 [expr {$y + 0.3}]
pin vssa metal1 2 1.5 0.2 2.5 0.6
set index 2
foreach net {iout dump sel_lo sel_lob sel_hi sel_hib ibias} {
    set y [bus_y C $net]
    pin $net metal2 [incr index] 1.5 [expr {$y - 0.3}] 2.5 [expr {$y + 0.3}]
}

finish dac
quit -noprompt
