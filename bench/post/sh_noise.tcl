source [file join [file dirname [info script]] .. lib measure.tcl]

# per-source sums of one integrated listing, trusted only within 5 % of its total
proc listing {phase name} {
    set parts [measure::run_sources $name]
    set total [dict get $parts total]
    set sum [dict get $parts sum]
    puts [format "%s listing: sources add to %.4g V rms against onoise_total %.4g V rms (%+.2f %%)" \
        $phase $sum $total [expr {($sum / $total - 1) * 100}]]
    return [dict get $parts devices]
}

# tracking response
set rows [measure::run_table sh_noise_track_ac.txt 4]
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
    measure::fail "the tracking response never falls by 3 dB"
}
set pi [expr {acos(-1.0)}]
set fn [expr {$pi / 2 * $f3db}]

# frozen part: hold-node noise over the full band times the output pair
set rows [measure::run_table sh_noise_frozen.txt 2]
set vfrozen [measure::integrate_psd [measure::column $rows 0] [lmap v [measure::column $rows 1] {expr {$v * $v}}] 1e3 10e9]
set frozen [expr {$vfrozen * $gm_out}]

# output part: output current noise in hold, to the next stage's band
set noise_rows [measure::run_table sh_noise_output.txt 2]
set load_rows [measure::run_table sh_noise_load.txt 2]
if {[llength $noise_rows] != [llength $load_rows]} {
    measure::fail "output noise and load impedance have different sweeps"
}
set psd {}
foreach n $noise_rows z $load_rows {
    lappend psd [expr {pow([lindex $n 1] / [lindex $z 1], 2)}]
}
set output [measure::integrate_psd [measure::column $noise_rows 0] $psd 1e3 $fn]

set total [expr {hypot($frozen, $output) / $gain_low}]

# Switches that are on and the poly resistors must give positive noise, read
# from their sources because the device entries of OSDI models are wrong. They
# are found by their nets, because the extracted core renumbers its devices.
set checks {
    track {
        MTN1 {xsh.xcore sg13_hv_nmos track {h1 s5}}
        MTP1 {xsh.xcore sg13_hv_pmos trackb {h1 s5}}
        MTN2 {xsh.xcore sg13_hv_nmos track {h2 s7}}
        MTP2 {xsh.xcore sg13_hv_pmos trackb {h2 s7}}
        MSIN {xsh.xcore sg13_hv_nmos track {x iin}}
        MSIP {xsh.xcore sg13_hv_pmos trackb {x iin}}
        RB1 {xsh.xcore rppd {} {vdda b1}}
        RW {xsh.xcore rsil {} {x xg}}
        RD1 {xsh.xbias rppd {} {vdda vdiv}}
    }
    hold {
        MSDN {xsh.xcore sg13_hv_nmos trackb {cx iin}}
        MSDP {xsh.xcore sg13_hv_pmos track {cx iin}}
        RP1 {xsh.xcore rppd {} {vdda rp1}}
        RF1 {xsh.xcore rppd {} {rf1 vssa}}
    }
}
# the deck as it ran, with the cells it includes
if {[catch {set flat [measure::flatten [measure::read_netlist [file join $::env(SIGNOFF_DIR) run.sp]]]} message]} {
    measure::fail $message
}
set track_devices [listing track sh_noise_track_parts.txt]
set hold_devices [listing hold sh_noise_hold_parts.txt]
foreach {phase devices} [list track $track_devices hold $hold_devices] {
    foreach {label description} [dict get $checks $phase] {
        if {[catch {set found [measure::device_noise $flat $devices {*}$description]} message]} {
            measure::fail "$label: $message"
        }
        foreach row $found {
            puts [format "check: %s as %s in %s, %.3g V rms at the output" $label [lindex $row 0] $phase [lindex $row 1]]
        }
    }
}

# a renumbered device is named by its model and nodes too
set connections [dict create]
foreach device [dict get $flat devices] {
    lassign $device path model nets nodes
    dict set connections $path "$model [join $nodes]"
}
foreach {phase devices} [list track $track_devices hold $hold_devices] {
    puts "largest in $phase:"
    foreach row [lrange $devices 0 11] {
        lassign $row path value
        set connection [expr {[dict exists $connections $path] ? "([dict get $connections $path])" : ""}]
        puts [format "  %-18s %.3g V rms %s" $path $value $connection]
    }
}

puts "estimate from .noise of a clocked circuit, not a measured noise"
puts [format "current gain %.4f, output pair %.1f uS" $gain_low [expr {$gm_out * 1e6}]]
puts [format "frozen part %.2f nA, output part %.2f nA, referred to the input" \
    [expr {$frozen / $gain_low * 1e9}] [expr {$output / $gain_low * 1e9}]]
puts [format "input_na = %.3f" [expr {$total * 1e9}]]
puts [format "f_3db_mhz = %.2f" [expr {$f3db / 1e6}]]
puts [format "f_n_mhz = %.2f" [expr {$fn / 1e6}]]
