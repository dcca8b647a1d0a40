source [file join [file dirname [info script]] .. lib measure.tcl]

set tolerance 20e-9

proc fail {message} {
    puts stderr "sh_acq: $message"
    exit 1
}

if {[catch {set rows [measure::read_table [file join $::env(SIGNOFF_DIR) sh_acq.txt] 10]} message]} {
    fail $message
}
set times [measure::column $rows 0]
set output [measure::column $rows 1]
set phi2 [measure::column $rows 3]
set phi1 [measure::column $rows 5]
set residue [measure::column $rows 7]
set mark [measure::column $rows 9]
set threshold [expr {[tcl::mathfunc::max {*}$phi2] / 2}]

if {[catch {set result [measure::acquisition $times $output $phi2 $threshold $tolerance]} message]} {
    fail $message
}
set start [dict get $result start]
set stop [dict get $result stop]

# bit cell 1 in the hold phase after the long track: its decision changes
# there, and its dac has switched where the residue crosses halfway
set dac ""
foreach hold [measure::track_phases $times $phi1 $threshold] {
    if {[lindex $hold 0] > [dict get $result long_stop]} {
        set dac $hold
        break
    }
}
if {$dac eq ""} {
    fail "no hold phase after the long track phase"
}
lassign $dac dac_start dac_stop
set before [measure::Mean $times $residue [expr {$dac_start - 1e-9}] $dac_start]
set after [measure::Mean $times $residue [expr {$dac_stop - 3e-9}] [expr {$dac_stop - 1e-9}]]
if {abs($after - $before) < 10e-6} {
    fail [format "the residue moves by %.2f uA in the hold phase, so the dac of bit cell 1 did not switch" [expr {($after - $before) * 1e6}]]
}
set halfway [measure::crossings $times $residue [expr {($before + $after) / 2}] [expr {$after > $before ? "rise" : "fall"}]]
set switched ""
foreach t $halfway {
    if {$t > $dac_start} {
        set switched $t
        break
    }
}
if {$switched eq ""} {
    fail "the residue never crosses halfway in the hold phase"
}
set dac_time [expr {$switched - $dac_start}]

# the overload must last into the track phase for at least that time
set ends [measure::crossings $times $mark 0.5 rise]
if {[llength $ends] != 1} {
    fail "the overload marker crosses [llength $ends] times, not once"
}
set overload [expr {[lindex $ends 0] - $start}]
if {$overload < $dac_time} {
    fail [format "the overload lasts %.2f ns into track, shorter than the %.2f ns that bit cell 1 takes to switch its dac" \
        [expr {$overload * 1e9}] [expr {$dac_time * 1e9}]]
}

puts [format "long track phase %.2f to %.2f ns, final output %.4f uA" \
    [expr {[dict get $result long_start] * 1e9}] [expr {[dict get $result long_stop] * 1e9}] [expr {[dict get $result final] * 1e6}]]
puts [format "the dac of bit cell 1 switches %.2f ns after the hold edge, the overload lasts %.2f ns into track" \
    [expr {$dac_time * 1e9}] [expr {$overload * 1e9}]]
puts [format "judged track phase %.2f to %.2f ns, hold edge from %.2f ns, %s" [expr {$start * 1e9}] [expr {$stop * 1e9}] \
    [expr {[dict get $result edge] * 1e9}] \
    [expr {[dict get $result settled] ? "settled before the edge" : "not settled before the edge"}]]
puts [format "dac_switch_ns = %.3f" [expr {$dac_time * 1e9}]]
puts [format "acquisition_ns = %.3f" [expr {[dict get $result settle] * 1e9}]]
