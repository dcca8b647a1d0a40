source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib codes.tcl]

set period 50e-9
set first 5.5e-9
set latency 2
set handle [open [file join $::env(SIGNOFF_DIR) adc_start.txt] r]
set start [string trim [read $handle]]
close $handle
if {![string is double -strict $start] || $start < 0 || $start != round($start)} {
    error "adc: ramp start '$start' is not a cycle count"
}
set start [expr {round($start)}]
set marker [expr {$start + 44}]

set rows [measure::read_table [file join $::env(SIGNOFF_DIR) adc_codes.txt] 6]
set times [measure::column $rows 0]
set bits [list [measure::column $rows 1] [measure::column $rows 3] [measure::column $rows 5]]
set threshold [expr {$::env(SIGNOFF_VDDD) / 2.0}]

# output register late in each cycle, from the first ramp sample to the end
set instants {}
for {set cycle [expr {$start + $latency}]} {$cycle <= $start + 49} {incr cycle} {
    lappend instants [expr {$first + $cycle * $period + 40e-9}]
}
set sampled [codes::sample $times $bits $instants $threshold]

# the 41 ramp samples come first, then three low samples and the marker
set ramp [lrange $sampled 0 40]
set tail [lrange $sampled 41 end]

set faults [codes::ramp_faults $ramp 8]
set misses [codes::latency_misses $tail [expr {$marker - $start - 41 - $latency}] $latency 0 7]

puts "ramp codes: $ramp"
puts "marker codes: $tail"
puts "missing_codes = [dict get $faults missing]"
puts "decreases = [dict get $faults decreases]"
puts "latency_misses = $misses"
puts "faults = [expr {[dict get $faults missing] + [dict get $faults decreases] + $misses}]"
