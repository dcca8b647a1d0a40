namespace eval measure {
    namespace export read_table window hold_edge sine_fit line_fit segment_fit crossings worst_margin settling_time phase_margin integrate_psd noise_sources track_phases acquisition hold_edges sample_errors
    variable pi [expr {acos(-1.0)}]
}

proc measure::read_table {path ncols} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "measure: $path line $number has [llength $fields] columns, not $ncols"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::Check {name args} {
    set count [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $count} {
            error "measure: $name needs lists of equal length"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                error "measure: $name got '$value', not a number"
            }
        }
    }
    return $count
}

# solve a small dense system by gaussian elimination with pivoting
proc measure::Solve {matrix vector} {
    set size [llength $vector]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "measure: singular fit, the data do not determine every parameter"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# least squares of values against the columns of basis
proc measure::LeastSquares {basis values} {
    set size [llength $basis]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach a [lindex $basis $i] b [lindex $basis $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach a [lindex $basis $i] y $values {
            set sum [expr {$sum + $a * $y}]
        }
        lappend vector $sum
    }
    set coefficients [Solve $matrix $vector]
    set residuals {}
    set worst 0.0
    set index 0
    foreach y $values {
        set model 0.0
        foreach coefficient $coefficients column $basis {
            set model [expr {$model + $coefficient * [lindex $column $index]}]
        }
        set residual [expr {$y - $model}]
        lappend residuals $residual
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
        incr index
    }
    return [list $coefficients $residuals [expr {abs($worst)}]]
}

proc measure::sine_fit {times values freq} {
    variable pi
    set count [Check sine_fit $times $values]
    if {$count < 4} {
        error "measure: sine_fit needs at least 4 samples, got $count"
    }
    if {![string is double -strict $freq] || $freq <= 0} {
        error "measure: sine_fit needs a positive frequency, got '$freq'"
    }
    set ones {}
    set sines {}
    set cosines {}
    foreach t $times {
        lappend ones 1.0
        lappend sines [expr {sin(2 * $pi * $freq * $t)}]
        lappend cosines [expr {cos(2 * $pi * $freq * $t)}]
    }
    lassign [LeastSquares [list $ones $sines $cosines] $values] coefficients residuals worst
    lassign $coefficients offset inphase quadrature
    return [dict create offset $offset inphase $inphase quadrature $quadrature \
        amplitude [expr {hypot($inphase, $quadrature)}] \
        delay [expr {-atan2($quadrature, $inphase) / (2 * $pi * $freq)}] \
        residuals $residuals max_residual $worst]
}

proc measure::line_fit {x y} {
    set count [Check line_fit $x $y]
    if {$count < 2} {
        error "measure: line_fit needs at least 2 points, got $count"
    }
    lassign [LeastSquares [list [lrepeat $count 1.0] $x] $y] coefficients residuals worst
    lassign $coefficients offset slope
    return [dict create slope $slope offset $offset residuals $residuals max_residual $worst]
}

# one slope and an offset for each group, as across the segments of a residue
proc measure::segment_fit {x groups y} {
    set count [Check segment_fit $x $y]
    if {[llength $groups] != $count} {
        error "measure: segment_fit needs a group for every point"
    }
    set names [lsort -unique $groups]
    if {$count < [llength $names] + 2} {
        error "measure: segment_fit has $count points for [expr {[llength $names] + 1}] parameters"
    }
    set basis [list $x]
    foreach name $names {
        set column {}
        foreach group $groups {
            lappend column [expr {$group eq $name ? 1.0 : 0.0}]
        }
        lappend basis $column
    }
    lassign [LeastSquares $basis $y] coefficients residuals worst
    set offsets [dict create]
    foreach name $names coefficient [lrange $coefficients 1 end] {
        dict set offsets $name $coefficient
    }
    return [dict create slope [lindex $coefficients 0] offsets $offsets residuals $residuals max_residual $worst]
}

# times where values cross threshold going up (rise) or down (fall)
proc measure::crossings {times values threshold edge} {
    set count [Check crossings $times $values]
    if {$edge ni {rise fall}} {
        error "measure: crossings takes rise or fall, not '$edge'"
    }
    set found {}
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$edge eq "rise" ? ($v0 < $threshold && $v1 >= $threshold) : ($v0 >= $threshold && $v1 < $threshold)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * double($threshold - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

proc measure::settling_time {times values final tol start} {
    set count [Check settling_time $times $values]
    foreach {name value} [list final $final tol $tol start $start] {
        if {![string is double -strict $value]} {
            error "measure: settling_time got $name '$value', not a number"
        }
    }
    if {$tol <= 0} {
        error "measure: settling_time needs a positive tolerance"
    }
    if {$count < 2 || [lindex $times end] <= $start} {
        error "measure: settling_time has no data after the start at $start"
    }
    # last sample outside the band, then where it crosses in
    set last -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $start && abs([lindex $values $i] - $final) > $tol} {
            set last $i
        }
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $count - 1} {
        return [expr {[lindex $times end] - $start}]
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [expr {abs([lindex $values $last] - $final)}]
    set e1 [expr {abs([lindex $values $last+1] - $final)}]
    set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * double($e0 - $tol) / ($e0 - $e1)}]
    return [expr {max(0.0, $crossing - $start)}]
}

proc measure::phase_margin {freqs re im} {
    variable pi
    set count [Check phase_margin $freqs $re $im]
    if {$count < 2} {
        error "measure: phase_margin needs at least 2 frequencies"
    }
    set magnitudes {}
    set phases {}
    set previous 0.0
    foreach x $re y $im {
        set phase [expr {atan2($y, $x) * 180 / $pi}]
        if {[llength $phases]} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend magnitudes [expr {hypot($x, $y)}]
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "measure: loop gain is [lindex $magnitudes 0] at the lowest frequency, not above 1"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "measure: loop gain is negative at the lowest frequency (phase [format %.1f [lindex $phases 0]] deg), so the sign of the loop is wrong"
    }
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes $i-1]
        set m1 [lindex $magnitudes $i]
        if {$m0 >= 1 && $m1 < 1} {
            set f0 [lindex $freqs $i-1]
            set f1 [lindex $freqs $i]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {$f0 * pow($f1 / $f0, $share)}]
            set phase [expr {[lindex $phases $i-1] + $share * ([lindex $phases $i] - [lindex $phases $i-1])}]
            return [dict create pm_deg [expr {180 + $phase}] unity_hz $unity]
        }
    }
    error "measure: loop gain never falls through 1 within the sweep"
}

# smallest phase margin over loop-gain files of f re f im, with a line for each
proc measure::worst_margin {paths} {
    if {![llength $paths]} {
        error "measure: worst_margin has no files"
    }
    set worst ""
    set lines {}
    foreach path $paths {
        set rows [read_table $path 4]
        set margin [phase_margin [column $rows 0] [column $rows 1] [column $rows 3]]
        set pm [dict get $margin pm_deg]
        lappend lines [format "%s: unity gain at %.1f MHz, margin %.1f deg" [file rootname [file tail $path]] [expr {[dict get $margin unity_hz] / 1e6}] $pm]
        if {$worst eq "" || $pm < $worst} {
            set worst $pm
        }
    }
    return [dict create pm_deg $worst lines $lines]
}

proc measure::integrate_psd {freqs psd f1 f2} {
    set count [Check integrate_psd $freqs $psd]
    if {$f2 <= $f1 || $f1 < [lindex $freqs 0] || $f2 > [lindex $freqs end]} {
        error "measure: integrate_psd band $f1 to $f2 lies outside the sweep [lindex $freqs 0] to [lindex $freqs end]"
    }
    set total 0.0
    for {set i 1} {$i < $count} {incr i} {
        set fa [lindex $freqs $i-1]
        set fb [lindex $freqs $i]
        if {$fb <= $fa} {
            error "measure: integrate_psd needs rising frequencies"
        }
        set pa [lindex $psd $i-1]
        set pb [lindex $psd $i]
        if {$pa < 0 || $pb < 0} {
            error "measure: integrate_psd got a negative density at [lindex $freqs $i]"
        }
        set low [expr {max($fa, $f1)}]
        set high [expr {min($fb, $f2)}]
        if {$high <= $low} continue
        # power law between points, exact for 1/f and flat segments
        if {$pa > 0 && $pb > 0} {
            set slope [expr {log($pb / $pa) / log($fb / $fa)}]
            set pl [expr {$pa * pow($low / $fa, $slope)}]
            if {abs($slope + 1) < 1e-9} {
                set part [expr {$pl * $low * log($high / $low)}]
            } else {
                set part [expr {$pl * $low / ($slope + 1) * (pow($high / $low, $slope + 1) - 1)}]
            }
        } else {
            set pl [expr {$pa + ($pb - $pa) * double($low - $fa) / ($fb - $fa)}]
            set ph [expr {$pa + ($pb - $pa) * double($high - $fa) / ($fb - $fa)}]
            set part [expr {($pl + $ph) / 2 * ($high - $low)}]
        }
        set total [expr {$total + $part}]
    }
    return [expr {sqrt($total)}]
}

# complete phases where phase is above threshold, as a list of {start stop}
proc measure::track_phases {times phase threshold} {
    set rises [crossings $times $phase $threshold rise]
    set falls [crossings $times $phase $threshold fall]
    set found {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend found [list $rise $fall]
                break
            }
        }
    }
    return $found
}

# the points of y whose x lies from from to to, both ends included
proc measure::window {x y from to} {
    set inside_x {}
    set inside_y {}
    foreach a $x b $y {
        if {$a >= $from && $a <= $to} {
            lappend inside_x $a
            lappend inside_y $b
        }
    }
    return [list $inside_x $inside_y]
}

proc measure::Mean {times values from to} {
    set inside [lindex [window $times $values $from $to] 1]
    if {![llength $inside]} {
        error "measure: no samples from $from to $to"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$inside] / [llength $inside]}]
}

# Settling in the first track phase after the longest one. The final value is
# the mean of the longest phase just before its end, which must be at least
# 100 ns long and flat there, so a tail that creeps through the judged phase
# never sets its own target.
proc measure::acquisition {times values phase threshold tol} {
    Check acquisition $times $values $phase
    set phases [track_phases $times $phase $threshold]
    if {![llength $phases]} {
        error "measure: no complete track phase"
    }
    set long_start ""
    foreach candidate $phases {
        lassign $candidate rise fall
        if {$long_start eq "" || $fall - $rise > $long_stop - $long_start} {
            lassign $candidate long_start long_stop
        }
    }
    if {$long_stop - $long_start < 100e-9} {
        error "measure: the longest track phase lasts [format %.1f [expr {($long_stop - $long_start) * 1e9}]] ns, under 100 ns"
    }
    set final [Mean $times $values [expr {$long_stop - 3e-9}] [expr {$long_stop - 1e-9}]]
    set earlier [Mean $times $values [expr {$long_stop - 23e-9}] [expr {$long_stop - 21e-9}]]
    if {abs($final - $earlier) > $tol / 4} {
        error "measure: the output still moves by [format %.3g [expr {$final - $earlier}]] over the last 20 ns of the long track phase"
    }
    set judged ""
    foreach candidate $phases {
        if {[lindex $candidate 0] > $long_stop} {
            set judged $candidate
            break
        }
    }
    if {$judged eq ""} {
        error "measure: no complete track phase after the long one"
    }
    lassign $judged start stop
    set edge [hold_edge $times $phase $stop]
    lassign [window $times $values $start $edge] window_times window_values
    set settle [settling_time $window_times $window_values $final $tol $start]
    set settled [expr {abs([lindex $window_values end] - $final) <= $tol}]
    return [dict create final $final start $start stop $stop edge $edge settle $settle settled $settled \
        long_start $long_start long_stop $long_stop]
}

# Start of the hold edge that ends a track phase at stop: the last point
# before the phase first leaves, within 2 ns of stop, a band of 0.1 % about
# its level 2 to 5 ns earlier. The kick of the edge into the hold nodes is
# the hold step, so the judged window ends there.
proc measure::hold_edge {times phase stop} {
    set level [Mean $times $phase [expr {$stop - 5e-9}] [expr {$stop - 2e-9}]]
    set band [expr {0.001 * abs($level)}]
    set edge ""
    foreach t $times v $phase {
        if {$t < $stop - 2e-9} continue
        if {$t > $stop || abs($v - $level) > $band} break
        set edge $t
    }
    if {$edge eq ""} {
        error "measure: the phase leaves its level more than 2 ns before the hold edge at [format %.2f [expr {$stop * 1e9}]] ns"
    }
    return $edge
}

# output noise of each device from the per-source entries of an integrated
# listing (print all of the second noise plot), summed in power. The entry of
# the device itself is skipped, because for OSDI devices it carries an
# input-referred figure of one of its sources instead of the device's noise.
proc measure::noise_sources {path} {
    if {![file readable $path]} {
        error "measure: no noise listing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set total ""
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match onoise_total* $line]} continue
        if {![regexp {^(onoise_total\S*(?: [^=]*\S)?)\s*=\s*(\S+)$} $line -> key value]} {
            error "measure: $path line $number is not 'name = value'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value] || $value < 0} {
            error "measure: $path line $number: '$value' is not a noise figure"
        }
        if {$key eq "onoise_total"} {
            if {$total ne ""} {
                error "measure: $path lists onoise_total twice"
            }
            set total $value
        } else {
            lappend entries $key $value
        }
    }
    if {$total eq ""} {
        error "measure: $path has no onoise_total"
    }
    if {![llength $entries]} {
        error "measure: $path has no entry of any device"
    }

    # a device entry is one that other keys extend by _source
    set keys [lsort -unique [dict keys $entries]]
    set devices {}
    foreach key $keys {
        if {[lsearch -glob $keys "${key}_*"] >= 0} {
            lappend devices $key
        }
    }
    set devices [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $devices]

    set power [dict create]
    foreach {key value} $entries {
        if {$key in $devices} continue
        set owner ""
        foreach device $devices {
            if {[string match "${device}_*" $key]} {
                set owner $device
                break
            }
        }
        if {$owner eq ""} {
            error "measure: $path entry $key belongs to no device"
        }
        set name [Device $owner]
        if {![dict exists $power $name]} {
            dict set power $name 0.0
        }
        dict set power $name [expr {[dict get $power $name] + $value * $value}]
    }
    set sum 0.0
    set rows {}
    foreach {name p} $power {
        set sum [expr {$sum + $p}]
        lappend rows [list $name [expr {sqrt($p)}]]
    }
    set rows [lsort -real -decreasing -index 1 $rows]
    return [dict create total $total sum [expr {sqrt($sum)}] devices $rows]
}

# xsh.xm1 from onoise_total_n.xsh.xm1.nsg13_hv_pmos, rsource from onoise_total_rsource
proc measure::Device {key} {
    if {[regexp {^onoise_total_n\.(.+)\.[^.]+$} $key -> path]} {
        return $path
    }
    if {[regexp {^onoise_total_r?\.(.+)$} $key -> path]} {
        return $path
    }
    return [string range $key [string length onoise_total_] end]
}

# A post script stops with its own name and the message, and the run gives
# no figure.
proc measure::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# a table that the deck wrote into the run folder
proc measure::run_table {name columns} {
    if {[catch {read_table [file join $::env(SIGNOFF_DIR) $name] $columns} rows]} {
        fail $rows
    }
    return $rows
}

# Per-source sums of an integrated noise listing in the run folder, trusted
# only where they come within 5 % of its total. The post stops otherwise.
proc measure::run_sources {name} {
    if {[catch {noise_sources [file join $::env(SIGNOFF_DIR) $name]} parts]} {
        fail $parts
    }
    set closure [expr {[dict get $parts sum] / [dict get $parts total]}]
    if {abs($closure - 1) > 0.05} {
        fail [format "the sources of %s add to %.3f of its total, so no device can be ranked from it" $name $closure]
    }
    return $parts
}

# subcircuits and top-level instances of a deck and the files it includes,
# lower case as ngspice names them
proc measure::read_netlist {path {netlist {}}} {
    if {![file readable $path]} {
        error "measure: no netlist $path"
    }
    if {![llength $netlist]} {
        set netlist [dict create subcircuits {} top {}]
    }
    if {[dict exists $netlist read] && [file normalize $path] in [dict get $netlist read]} {
        error "measure: $path is included twice"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # only the deck itself begins with a title line
    set raw [split [string tolower $text] \n]
    if {![dict exists $netlist read]} {
        set raw [lrange $raw 1 end]
    }
    dict lappend netlist read [file normalize $path]

    set lines {}
    foreach line $raw {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {[string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set scope ""
    set control 0
    foreach line $lines {
        # drop expressions in braces, whose spaces would split a parameter
        regsub -all {\{[^\}]*\}} $line {0} line
        set words [regexp -all -inline {[^\s=]+(?:\s*=\s*\S+)?} $line]
        set first [lindex $words 0]
        if {$control} {
            set control [expr {$first ne ".endc"}]
            continue
        }
        switch -glob -- $first {
            "" { continue }
            .control { set control 1 }
            .end { break }
            .include - .inc {
                set name [string trim [lindex $words 1] {"'}]
                if {[file pathtype $name] eq "relative"} {
                    set netlist [read_netlist [file join [file dirname $path] $name] $netlist]
                }
            }
            .subckt {
                set scope [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || $word eq "params:"} break
                    lappend ports $word
                }
                dict set netlist subcircuits $scope [dict create ports $ports instances {}]
            }
            .ends { set scope "" }
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word] || $word eq "params:"} break
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    error "measure: $path has an instance without a subcircuit: $line"
                }
                set instance [list $first [lrange $nodes 0 end-1] [lindex $nodes end]]
                if {$scope eq ""} {
                    dict lappend netlist top $instance
                } else {
                    set instances [dict get $netlist subcircuits $scope instances]
                    lappend instances $instance
                    dict set netlist subcircuits $scope instances $instances
                }
            }
        }
    }
    return $netlist
}

# Every instance of a subcircuit that the netlist does not define, such as a
# device of the kit, with its path and nets as ngspice names them in the
# flat circuit (xsh.xcore.x216 on xsh.xcore.h1), and its nodes as its own
# netlist names them (h1). Each subcircuit instance adds the map from its
# ports to the nets outside.
proc measure::flatten {netlist} {
    set found {}
    set ports [dict create]
    set pending [list [list "" {} [dict get $netlist top]]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item prefix map instances
        foreach instance $instances {
            lassign $instance name nodes model
            set path $prefix$name
            set nets {}
            foreach node $nodes {
                if {[dict exists $map $node]} {
                    lappend nets [dict get $map $node]
                } elseif {$node in {0 gnd} || $prefix eq ""} {
                    lappend nets $node
                } else {
                    lappend nets $prefix$node
                }
            }
            if {![dict exists $netlist subcircuits $model]} {
                lappend found [list $path $model $nets $nodes]
                continue
            }
            if {[string length $path] > 1000} {
                error "measure: the subcircuits of $path include themselves"
            }
            set inner [dict get $netlist subcircuits $model]
            if {[llength [dict get $inner ports]] != [llength $nets]} {
                error "measure: $path has [llength $nets] nodes, and $model has [llength [dict get $inner ports]] ports"
            }
            set inner_map [dict create]
            foreach port [dict get $inner ports] net $nets {
                dict set inner_map $port $net
            }
            dict set ports $path $inner_map
            lappend pending [list $path. $inner_map [dict get $inner instances]]
        }
    }
    return [dict create devices $found ports $ports]
}

# The devices of one kind inside scope, found by what they connect, because
# an extracted netlist renumbers them. A MOS is given by its gate and the two
# ends of its channel, a resistor by its two ends, and either end may come
# first. Nets are named as inside scope (h1, track).
proc measure::find_devices {flat scope model gate ends} {
    set map [dict create]
    if {[dict exists $flat ports $scope]} {
        set map [dict get $flat ports $scope]
    }
    set wanted {}
    foreach node [concat [list $gate] $ends] {
        if {$node eq "" || $node in {0 gnd}} {
            lappend wanted $node
        } elseif {[dict exists $map $node]} {
            lappend wanted [dict get $map $node]
        } else {
            lappend wanted $scope.$node
        }
    }
    set ends [lsort [lrange $wanted 1 end]]
    set gate [lindex $wanted 0]
    set matches {}
    foreach device [dict get $flat devices] {
        lassign $device path kind nets
        if {$kind ne $model || ![string match $scope.* $path]} continue
        if {$gate eq ""} {
            set channel [lrange $nets 0 1]
        } else {
            if {[lindex $nets 1] ne $gate} continue
            set channel [lreplace [lrange $nets 0 2] 1 1]
        }
        if {[lsort $channel] eq $ends} {
            lappend matches $path
        }
    }
    return $matches
}

# Output noise of the devices that one description finds, from the ranked
# devices of noise_sources. It fails where no device fits, where a device is
# missing from the listing, or where one gives no noise.
proc measure::device_noise {flat ranked scope model gate ends} {
    set what "$model in $scope [expr {$gate eq "" ? "" : "with gate $gate "}]between [join $ends { and }]"
    set paths [find_devices $flat $scope $model $gate $ends]
    if {![llength $paths]} {
        error "measure: no $what in the netlist"
    }
    set found {}
    foreach path $paths {
        set index [lsearch -exact -index 0 $ranked $path]
        if {$index < 0} {
            error "measure: $path, the $what, is missing from the noise listing"
        }
        set value [lindex $ranked $index 1]
        if {!($value > 0)} {
            error "measure: $path, the $what, gives no noise"
        }
        lappend found [list $path $value]
    }
    return $found
}

# start of every hold edge, the end of each complete track phase
proc measure::hold_edges {times phase threshold} {
    set edges {}
    foreach candidate [track_phases $times $phase $threshold] {
        lappend edges [hold_edge $times $phase [lindex $candidate 1]]
    }
    return $edges
}

# Output of a run and of its reference sampled at the first count hold edges
# after from, as a list of {edge value reference difference}. Each sample is
# the mean over width that ends lead before the edge, because the clock edge
# moves the output within the last nanosecond. Both runs must hold at the
# same moments within 0.05 ns.
proc measure::sample_errors {run reference from count lead width} {
    foreach name {run reference} {
        foreach key {times values edges} {
            if {![dict exists [set $name] $key]} {
                error "measure: sample_errors has no $key in the $name"
            }
        }
    }
    if {!($width > 0) || !($lead >= 0)} {
        error "measure: sample_errors needs a positive width and a lead of at least 0"
    }
    set later {}
    foreach edge [dict get $run edges] {
        if {$edge - $lead - $width > $from} {
            lappend later $edge
        }
    }
    if {[llength $later] < $count} {
        error "measure: [llength $later] hold edges after [format %.2f [expr {$from * 1e9}]] ns, not $count"
    }
    set rows {}
    foreach edge [lrange $later 0 $count-1] {
        set match ""
        foreach other [dict get $reference edges] {
            if {abs($other - $edge) <= 0.05e-9} {
                set match $other
                break
            }
        }
        if {$match eq ""} {
            error "measure: the reference has no hold edge at [format %.2f [expr {$edge * 1e9}]] ns"
        }
        set to [expr {$edge - $lead}]
        set value [Mean [dict get $run times] [dict get $run values] [expr {$to - $width}] $to]
        set base [Mean [dict get $reference times] [dict get $reference values] [expr {$to - $width}] $to]
        lappend rows [list $edge $value $base [expr {$value - $base}]]
    }
    return $rows
}

package provide measure 1.0
