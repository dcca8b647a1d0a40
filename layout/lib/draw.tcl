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
