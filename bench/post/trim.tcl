source [file join [file dirname [info script]] .. lib stage.tcl]

set vdd $::env(SIGNOFF_VDD)
set folder $::env(SIGNOFF_DIR)
set code [stage::committed_code]

if {[file exists [file join $folder trim_min.txt]]} {
    # span run of make trim-sweep, each code against the square-root law
    set reference [stage::gain_error [file join $folder trim_committed.txt] $vdd]
    set worst 0.0
    foreach {run figure other} {min span_low_pct -16 four code4_pct 4 max span_high_pct 15} {
        set error [stage::gain_error [file join $folder trim_$run.txt] $vdd]
        set law [stage::trim_law $reference $code $other]
        puts [format "%s = %.4f" $figure $error]
        puts [format "code %d: %.4f %% against %.4f %% by the square-root law" $other $error $law]
        set worst [expr {max($worst, abs($error - $law))}]
    }
    puts [format "law_deviation_pct = %.4f" $worst]
    exit 0
}

foreach run {committed lower upper} {
    set error($run) [stage::gain_error [file join $folder trim_$run.txt] $vdd]
}

# the gain is monotonic in the code, so no better neighbour means the best code
set better 0
foreach run {lower upper} {
    if {abs($error($run)) < abs($error(committed))} {
        incr better
    }
}
puts "neighbours_better = $better"
puts "error_at_code_pct = [format %.4f $error(committed)]"
puts "error_below_pct = [format %.4f $error(lower)]"
puts "error_above_pct = [format %.4f $error(upper)]"
