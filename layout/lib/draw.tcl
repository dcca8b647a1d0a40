set bus_pitch 1.2

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc centre {cell} {
    select cell $cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) * 0.5}] [expr {($y0 + $y1) * 0.5}]]
}

# bus channels, nets listed bottom to top
proc channel {name base nets} {
    global channel_base channel_nets
    set channel_base($name) $base
    set channel_nets($name) $nets
}

proc bus_y {name net} {
    global channel_base channel_nets bus_pitch
    set index [lsearch -exact $channel_nets($name) $net]
    if {$index < 0} { error "net $net has no bus in channel $name" }
    return [expr {$channel_base($name) + $index * $bus_pitch}]
}

proc stack {x y} {
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a terminal on metal1 reaches its bus on metal3
proc tie {x y name net} {
    global reach
    lappend reach($name,$net) $x
    set target [bus_y $name $net]
    stack $x $y
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $target) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $target) + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$target - 0.15}] [expr {$x + 0.15}] [expr {$target + 0.15}]
}

# every bus starts at the left edge, where straps and pins are, unless it is listed as local,
# and ends at its last tie so that switched nodes carry no more metal than they need
proc buses {left {local {}}} {
    global channel_nets reach
    foreach name [lsort [array names channel_nets]] {
        foreach net $channel_nets($name) {
            if {![info exists reach($name,$net)]} { error "bus $net in channel $name has no tie" }
            set y [bus_y $name $net]
            set xs [lsort -real $reach($name,$net)]
            set x0 [expr {$net in $local ? [lindex $xs 0] - 0.3 : $left}]
            rect metal2 $x0 [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# a vertical metal3 strap joins the buses of one net in several channels and any extra points
proc strap {x net {extra {}}} {
    global channel_nets
    set ys $extra
    foreach name [array names channel_nets] {
        if {$net in $channel_nets($name)} { lappend ys [bus_y $name $net] }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# kit device with its lower left corner at x y, vias left to the caller
proc device {type name w l x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    return [centre $name]
}

proc capacitor {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    return [centre $name]
}

# tap strip 0.8 um high, type hvnsc in an nwell or hvpsc on the substrate
proc tap {type x0 x1 y} {
    set diffusion [dict get {hvnsc hvnsd hvpsc hvpsd} $type]
    rect $diffusion $x0 $y $x1 [expr {$y + 0.8}]
    rect $type [expr {$x0 + 0.2}] [expr {$y + 0.22}] [expr {$x1 - 0.2}] [expr {$y + 0.58}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y + 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.65}]
}

proc pin {net layer index x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make $index
}

# flatten so that the implant and oxide markers are derived across device edges
proc finish {cell} {
    select top cell
    flatten $cell
    load $cell
    gds write $cell.gds
}

# multi-finger device, stripes tied down and the gate tied up
proc fingers {type name w l nf x y below above drain gate source} {
    lassign [device $type $name $w $l $x $y nf $nf conn_gates 1 topc 1 botc 1] xc yc
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        tie [expr {$xc + ($k - $nf * 0.5) * $pitch}] $yc $below $net
    }
    tie [expr {$xc + (0.5 - $nf * 0.5) * $pitch}] [expr {$yc + $w * 0.5 + 0.22}] $above $gate
    return [expr {2.0 * $xc - $x}]
}

# upright resistor, heads tied down and up
proc resistor {type name w l x y below above lower upper} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l m 1 nx 1 bar 0 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set xc [expr {($x0 + $x1) * 0.5}]
    tie $xc [expr {$y0 + 0.19}] $below $lower
    tie $xc [expr {$y1 - 0.19}] $above $upper
    return $x1
}

# metal5 down to a metal3 tie
proc drop {x y name net} {
    global reach
    lappend reach($name,$net) $x
    set target [bus_y $name $net]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $target) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $target) + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$target - 0.15}] [expr {$x + 0.15}] [expr {$target + 0.15}]
}

# mim capacitor, bottom plate tied down and top plate tied up
proc mim {name w l x y below above top bottom} {
    set edge 3.5
    lassign [capacitor $name $w $l $x [expr {$y + $edge}]] xc yc
    set y0 [expr {$y + $edge}]
    set y1 [expr {$y0 + $l + 1.2}]
    rect metal5 [expr {$xc - 0.5}] [expr {$y0 - 2.5}] [expr {$xc + 0.5}] $y0
    drop $xc [expr {$y0 - 2.5}] $below $bottom
    rect metal6 [expr {$xc - 1.0}] [expr {$y1 - 2.0}] [expr {$xc + 1.0}] [expr {$y1 + 3.5}]
    rect metal5 [expr {$xc - 1.0}] [expr {$y1 + 1.5}] [expr {$xc + 1.0}] [expr {$y1 + 3.5}]
    rect via5 [expr {$xc - 0.5}] [expr {$y1 + 2.0}] [expr {$xc + 0.5}] [expr {$y1 + 3.0}]
    drop $xc [expr {$y1 + 2.5}] $above $top
    return [expr {$x + $w + 1.2}]
}

# tap of any shape
proc tapbox {type x0 y0 x1 y1} {
    set diffusion [dict get {hvnsc hvnsd hvpsc hvpsd} $type]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $type [expr {$x0 + 0.22}] [expr {$y0 + 0.2}] [expr {$x1 - 0.22}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$x0 + 0.15}] [expr {$y0 + 0.1}] [expr {$x1 - 0.15}] [expr {$y1 - 0.1}]
}

# metal4 riser joining the buses of one net, with each via3 set above its via2 rather than on it
proc riser {x net} {
    global channel_nets reach
    set ys {}
    foreach name [array names channel_nets] {
        if {$net in $channel_nets($name)} {
            lappend ys [bus_y $name $net]
            lappend reach($name,$net) $x
        }
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] + 0.3}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.7}]
    foreach y $ys {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.7}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via3 [expr {$x - 0.2}] [expr {$y + 0.3}] [expr {$x + 0.2}] [expr {$y + 0.7}]
    }
}

# nearest place to x, in 0.1 um steps, clear of ties, other risers and the given columns
proc riser_place {net x blocked} {
    global channel_nets reach riser_spans
    set ties {}
    set ys {}
    foreach name [array names channel_nets] {
        if {$net in $channel_nets($name)} {
            lappend ys [bus_y $name $net]
            foreach other $channel_nets($name) {
                if {[info exists reach($name,$other)]} { lappend ties {*}$reach($name,$other) }
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    for {set step 0} {$step < 2000} {incr step} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.1}]
        set clear 1
        foreach tie $ties {
            if {abs($tie - $candidate) < 0.7} { set clear 0; break }
        }
        foreach column $blocked {
            if {abs($column - $candidate) < 1.2} { set clear 0; break }
        }
        foreach {other from to} $riser_spans {
            if {abs($other - $candidate) < 0.8 && $from < $high + 1.0 && $to > $low - 1.0} { set clear 0; break }
        }
        if {$clear} {
            lappend riser_spans $candidate $low $high
            return $candidate
        }
    }
    error "no place for a riser of $net near $x"
}

# Each row has a bus channel below for sources, drains, taps and lower heads, and one above for
# gates and upper heads. Items are {name nmos|pmos w l nf drain gate source well} with w per finger,
# {name rppd|rsil w l lower upper} and {name cap w l top bottom}.

# sizes of the kit generators' drawings
proc item_width {item} {
    lassign $item name type w l nf
    switch $type {
        nmos { return [expr {$nf * ($l + 0.38) + 0.3}] }
        pmos { return [expr {$nf * ($l + 0.38) + 1.54}] }
        cap { return [expr {$w + 1.2}] }
        default { return $w }
    }
}

proc item_height {item} {
    lassign $item name type w l
    switch $type {
        nmos { return [expr {$w + 0.74}] }
        pmos { return [expr {$w + 1.24}] }
        cap { return [expr {$l + 11.0}] }
        default { return [expr {$l + 0.86}] }
    }
}

# consecutive devices on one well net share a tap ring, so that latch-up distances hold
proc well_of {item} {
    lassign $item name type
    if {$type in {nmos pmos}} { return [lindex $item 8] }
    return ""
}

proc groups_of {row} {
    set groups {}
    set current {}
    set previous "none"
    foreach item $row {
        set well [well_of $item]
        if {$well ne $previous && [llength $current]} {
            lappend groups [list $previous $current]
            set current {}
        }
        lappend current $item
        set previous $well
    }
    lappend groups [list $previous $current]
    return $groups
}

set gap 1.0
set ring 0.8
set margin [expr {$ring + 0.6}]

proc group_width {well items} {
    global gap margin
    set width [expr {$well eq "" ? -$gap : 2.0 * $margin - $gap}]
    foreach item $items { set width [expr {$width + $gap + [item_width $item]}] }
    return $width
}

proc group_gap {well} { expr {$well in {"" sub} ? 2.0 : 3.5} }

proc tap_net {well} { expr {$well eq "sub" ? "vssa" : $well} }

# every row is centred on one axis, so that a row listed symmetrically is drawn mirrored
proc rows {rows left} {
    global gap ring margin bus_pitch channel_nets reach riser_spans

    # channel nets and row sizes
    set widest 0
    set index -1
    foreach row $rows {
        incr index
        set below {}
        set above {}
        set width 0
        set height 0
        foreach group [groups_of $row] {
            lassign $group well items
            if {$well ne ""} { lappend below [tap_net $well] }
            if {$width > 0} { set width [expr {$width + [group_gap $well]}] }
            set width [expr {$width + [group_width $well $items]}]
            foreach item $items {
                set height [expr {max($height, [item_height $item] + ($well eq "" ? 0 : 2.0 * $margin))}]
                lassign $item name type
                switch $type {
                    nmos - pmos {
                        lassign $item name type w l nf drain gate source
                        lappend below $drain $source
                        lappend above $gate
                    }
                    cap {
                        lappend below [lindex $item 5]
                        lappend above [lindex $item 4]
                    }
                    default {
                        lappend below [lindex $item 4]
                        lappend above [lindex $item 5]
                    }
                }
            }
        }
        set below_nets($index) [lsort -unique $below]
        set above_nets($index) [lsort -unique $above]
        set row_width($index) $width
        set row_height($index) $height
        set widest [expr {max($widest, $width)}]
    }
    set axis [expr {$left + 2.0 + $widest * 0.5}]

    # channels
    set y $left
    for {set index 0} {$index < [llength $rows]} {incr index} {
        channel S$index [expr {$y + 0.5}] $below_nets($index)
        set y [expr {$y + 0.5 + [llength $below_nets($index)] * $bus_pitch + 1.0}]
        set row_base($index) $y
        set y [expr {$y + $row_height($index) + 1.0}]
        channel G$index [expr {$y + 0.5}] $above_nets($index)
        set y [expr {$y + 0.5 + [llength $above_nets($index)] * $bus_pitch + 1.0}]
    }

    # devices, tap rings and wells
    set drops {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set x [expr {$axis - $row_width($index) * 0.5}]
        set base $row_base($index)
        set first 1
        foreach group [groups_of [lindex $rows $index]] {
            lassign $group well items
            if {!$first} { set x [expr {$x + [group_gap $well]}] }
            set first 0
            set x0 $x
            set x1 [expr {$x + [group_width $well $items]}]
            if {$well ne ""} {
                set y1 [expr {$base + $row_height($index)}]
                set type [expr {$well eq "sub" ? "hvpsc" : "hvnsc"}]
                tapbox $type $x0 $base $x1 [expr {$base + $ring}]
                tapbox $type $x0 [expr {$y1 - $ring}] $x1 $y1
                tapbox $type $x0 $base [expr {$x0 + $ring}] $y1
                tapbox $type [expr {$x1 - $ring}] $base $x1 $y1
                tie [expr {$x0 + $ring * 0.5}] [expr {$base + $ring * 0.5}] S$index [tap_net $well]
                if {$well ne "sub"} {
                    rect nwell [expr {$x0 - 0.7}] [expr {$base - 0.7}] [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]
                }
                set x [expr {$x0 + $margin - $gap}]
                set y [expr {$base + $margin}]
            } else {
                set x [expr {$x0 - $gap}]
                set y $base
            }
            foreach item $items {
                set x [expr {$x + $gap}]
                lassign $item name type
                switch $type {
                    nmos - pmos {
                        lassign $item name type w l nf drain gate source
                        set x [fingers sg13_hv_$type $name $w $l $nf $x $y S$index G$index $drain $gate $source]
                    }
                    cap {
                        lassign $item name type w l top bottom
                        lappend drops [expr {$x + ($w + 1.2) * 0.5}]
                        set x [mim $name $w $l $x $y S$index G$index $top $bottom]
                    }
                    default {
                        lassign $item name type w l lower upper
                        set x [resistor $type $name $w $l $x $y S$index G$index $lower $upper]
                    }
                }
            }
            set x $x1
        }
    }

    # risers, each near the middle of its own ties
    set count [dict create]
    foreach name [array names channel_nets] {
        foreach net $channel_nets($name) { dict incr count $net }
    }
    set riser_spans {}
    dict for {net n} $count {
        if {$n < 2} continue
        set xs {}
        foreach name [array names channel_nets] {
            if {[info exists reach($name,$net)]} { lappend xs {*}$reach($name,$net) }
        }
        set xs [lsort -real $xs]
        riser [riser_place $net [lindex $xs [expr {[llength $xs] / 2}]] $drops] $net
    }
    buses $left [dict keys $count]
}

# each port on the left end of its lowest bus
proc ports {nets} {
    global channel_nets reach
    set index 0
    foreach net $nets {
        incr index
        set lowest ""
        foreach name [array names channel_nets] {
            if {$net in $channel_nets($name) && ($lowest eq "" || [bus_y $name $net] < [bus_y $lowest $net])} {
                set lowest $name
            }
        }
        if {$lowest eq ""} { error "port $net has no bus" }
        set x [tcl::mathfunc::min {*}$reach($lowest,$net)]
        set y [bus_y $lowest $net]
        pin $net metal2 $index [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    }
}
