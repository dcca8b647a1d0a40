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

# per-source sums of one integrated listing, trusted only within 5 % of its total
proc listing {phase name} {
    if {[catch {set parts [measure::noise_sources [file join $::env(SIGNOFF_DIR) $name]]} message]} {
        fail $message
    }
    set total [dict get $parts total]
    set sum [dict get $parts sum]
    puts [format "%s listing: sources add to %.4g V rms against onoise_total %.4g V rms (%+.2f %%)" \
        $phase $sum $total [expr {($sum / $total - 1) * 100}]]
    if {abs($sum / $total - 1) > 0.05} {
        fail "the $phase listing's sources miss its total by more than 5 %, so no device can be ranked from it"
    }
    return [dict get $parts devices]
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

# switches that are on and the poly resistors must give positive noise,
# read from their sources because the device entries of OSDI models are wrong
set track_devices [listing track sh_noise_track_parts.txt]
set hold_devices [listing hold sh_noise_hold_parts.txt]
set checks [list \
    track $track_devices {xsh.xcore.xmtn1 xsh.xcore.xmtp1 xsh.xcore.xmtn2 xsh.xcore.xmtp2 xsh.xcore.xmsin xsh.xcore.xmsip xsh.xcore.xrb1 xsh.xcore.xrw xsh.xbias.xrd1} \
    hold $hold_devices {xsh.xcore.xmsdn xsh.xcore.xmsdp xsh.xcore.xrp1 xsh.xcore.xrf1}]
foreach {phase devices names} $checks {
    foreach name $names {
        set found [lsearch -exact -index 0 $devices $name]
        if {$found < 0} {
            fail "$name is missing from the $phase noise listing"
        }
        set value [lindex $devices $found 1]
        if {!($value > 0)} {
            fail "$name gives no noise in $phase"
        }
        puts [format "check: %s in %s, %.3g V rms at the output" $name $phase $value]
    }
}
foreach {phase devices} [list track $track_devices hold $hold_devices] {
    puts "largest in $phase: [join [lmap row [lrange $devices 0 11] {format {%s %.3g} {*}$row}] {, }]"
}

puts "estimate from .noise of a clocked circuit, not a measured noise"
puts [format "current gain %.4f, output pair %.1f uS" $gain_low [expr {$gm_out * 1e6}]]
puts [format "frozen part %.2f nA, output part %.2f nA, referred to the input" \
    [expr {$frozen / $gain_low * 1e9}] [expr {$output / $gain_low * 1e9}]]
puts [format "input_na = %.3f" [expr {$total * 1e9}]]
puts [format "f_3db_mhz = %.2f" [expr {$f3db / 1e6}]]
puts [format "f_n_mhz = %.2f" [expr {$fn / 1e6}]]
