source [file join [file dirname [info script]] .. lib stage.tcl]

set vdd $::env(SIGNOFF_VDD)
foreach run {committed lower upper min max} {
    set error($run) [stage::gain_error [file join $::env(SIGNOFF_DIR) trim_$run.txt] $vdd]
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
puts "span_low_pct = [format %.4f $error(min)]"
puts "span_high_pct = [format %.4f $error(max)]"
