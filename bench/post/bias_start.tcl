source [file join [file dirname [info script]] .. lib measure.tcl]

if {[catch {
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) bias_start.txt] 12]
} message]} {
    puts stderr "bias_start: $message"
    exit 1
}

# each ramp is timed from the supply crossing 90 % of its final value
set worst 0.0
foreach ramp {10ns 1us 100us} supply_column {1 5 9} current_column {3 7 11} {
    set times [measure::column $rows 0]
    set supply [measure::column $rows $supply_column]
    set current [measure::column $rows $current_column]
    set level [expr {0.9 * [lindex $supply end]}]
    set start ""
    foreach t $times v $supply {
        if {$v >= $level} {
            set start $t
            break
        }
    }
    if {$start eq ""} {
        puts stderr "bias_start: the $ramp supply never reaches 90 %"
        exit 1
    }
    set final [lindex $current end]
    # an output under a tenth of its 10 uA never started
    if {$final < 1e-6} {
        set settle [expr {[lindex $times end] - $start}]
    } else {
        set settle [measure::settling_time $times $current $final [expr {0.01 * $final}] $start]
    }
    puts [format "ramp %s: final %.3f uA, settled in %.3f us" $ramp [expr {$final * 1e6}] [expr {$settle * 1e6}]]
    set worst [expr {max($worst, $settle)}]
}
puts [format "settle_us = %.4f" [expr {$worst * 1e6}]]
