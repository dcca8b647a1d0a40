source [file join [file dirname [info script]] .. lib measure.tcl]

proc fail {message} {
    puts stderr "sh_noise: $message"
    exit 1
}

proc table {name columns} {
    if {[catch {set rows [measure::read_table [file join $::env(SIGNOFF_DIR) $name] $columns]} message]} {
        fail $message
    }
    return $rows
}

# integrated contributions of each device, from a noise2 listing
proc parts {name} {
    set path [file join $::env(SIGNOFF_DIR) $name]
    if {![file readable $path]} {
        fail "no listing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^onoise_total_n\.xsh\.(\w+)\.n(sg13_hv_[np]mos|r1)\s+=\s+(\S+)$} [string trim $line] -> device kind value]} {
            dict set found $device $value
        }
    }
    if {![dict size $found]} {
        fail "$name lists no device of the sample-and-hold"
    }
    return $found
}

# tracking response
set rows [table sh_noise_track_ac.txt 4]
set freqs [measure::column $rows 0]
set gain [measure::column $rows 1]
set hold_diff [measure::column $rows 3]
set gain_low [lindex $gain 0]
set gm_out [expr {$gain_low / [lindex $hold_diff 0]}]
set f3db ""
set corner [expr {$gain_low / sqrt(2)}]
for {set i 1} {$i < [llength $freqs]} {incr i} {
    set g0 [lindex $gain $i-1]
    set g1 [lindex $gain $i]
    if {$g0 >= $corner && $g1 < $corner} {
        set f0 [lindex $freqs $i-1]
        set f1 [lindex $freqs $i]
        set f3db [expr {$f0 * pow($f1 / $f0, log($g0 / $corner) / log($g0 / $g1))}]
        break
    }
}
if {$f3db eq ""} {
    fail "the tracking response never falls by 3 dB"
}
set pi [expr {acos(-1.0)}]
set fn [expr {$pi / 2 * $f3db}]

# frozen part: hold-node noise over the full band times the output pair
set rows [table sh_noise_frozen.txt 2]
set vfrozen [measure::integrate_psd [measure::column $rows 0] [lmap v [measure::column $rows 1] {expr {$v * $v}}] 1e3 10e9]
set frozen [expr {$vfrozen * $gm_out}]

# output part: output current noise in hold, to the next stage's band
set noise_rows [table sh_noise_output.txt 2]
set load_rows [table sh_noise_load.txt 2]
if {[llength $noise_rows] != [llength $load_rows]} {
    fail "output noise and load impedance have different sweeps"
}
set psd {}
foreach n $noise_rows z $load_rows {
    lappend psd [expr {pow([lindex $n 1] / [lindex $z 1], 2)}]
}
set output [measure::integrate_psd [measure::column $noise_rows 0] $psd 1e3 $fn]

set total [expr {hypot($frozen, $output) / $gain_low}]

# switches that are on, and the poly resistors, must give positive noise
set track_parts [parts sh_noise_track_parts.txt]
set hold_parts [parts sh_noise_hold_parts.txt]
foreach {phase listing devices} [list track $track_parts {xmtn1 xmtp1 xmtn2 xmtp2 xmsin xmsip xrb1 xrw} hold $hold_parts {xmsdn xmsdp xrp1 xrf1}] {
    foreach device $devices {
        if {![dict exists $listing $device]} {
            fail "$device is missing from the $phase noise listing"
        }
        set value [dict get $listing $device]
        if {![string is double -strict $value] || !($value > 0)} {
            fail "$device gives noise '$value' in $phase, not a positive figure"
        }
        puts [format "check: %s in %s, %.3g V rms at the output" $device $phase $value]
    }
}
foreach {phase listing} [list track $track_parts hold $hold_parts] {
    set ranked [lsort -real -decreasing -stride 2 -index 1 $listing]
    puts "largest in $phase: [join [lmap {device value} [lrange $ranked 0 11] {format {%s %.3g} $device $value}] {, }]"
}

puts "estimate from .noise of a clocked circuit, not a measured noise"
puts [format "current gain %.4f, output pair %.1f uS, track bandwidth %.1f MHz, noise band %.1f MHz" \
    $gain_low [expr {$gm_out * 1e6}] [expr {$f3db / 1e6}] [expr {$fn / 1e6}]]
puts [format "frozen part %.2f nA, output part %.2f nA, referred to the input" \
    [expr {$frozen / $gain_low * 1e9}] [expr {$output / $gain_low * 1e9}]]
puts [format "input_na = %.3f" [expr {$total * 1e9}]]
