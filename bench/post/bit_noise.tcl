source [file join [file dirname [info script]] .. lib measure.tcl]

# noise band of s/h1, f_n of the S/H noise estimate at the slow corners
set f_low 1e3
set f_n 115e6

set gain_rows [measure::run_table bit_noise_gain.txt 2]
set noise_rows [measure::run_table bit_noise_output.txt 2]
if {[measure::column $gain_rows 0] ne [measure::column $noise_rows 0]} {
    measure::fail "gain and noise have different sweeps"
}
set gain_low [lindex $gain_rows 0 1]
if {$gain_low < 1.5 || $gain_low > 2.5} {
    measure::fail "current gain [format %.4f $gain_low] at the lowest frequency is not near 2"
}

# output current noise referred to the input through the gain at each frequency
set psd {}
foreach g $gain_rows n $noise_rows {
    lappend psd [expr {pow([lindex $n 1] / [lindex $g 1], 2)}]
}
set freqs [measure::column $noise_rows 0]
if {[catch {set input [measure::integrate_psd $freqs $psd $f_low $f_n]} message]} {
    measure::fail $message
}

# ranking from per-source sums, only where they add up to the total
set parts [measure::run_sources bit_noise_parts.txt]
set total [dict get $parts total]
set sum [dict get $parts sum]
puts [format "listing over 1 kHz to 1 GHz: sources add to %.4g A rms against onoise_total %.4g A rms (%+.2f %%)" \
    $sum $total [expr {($sum / $total - 1) * 100}]]
set devices [dict get $parts devices]
set ranked {}
foreach row [lrange $devices 0 9] {
    lassign $row name value
    lappend ranked [format "%s %.1f %%" $name [expr {100 * pow($value / $total, 2)}]]
}
puts "largest shares of the output noise power: [join $ranked {, }]"

puts "estimate from .noise, output current noise referred to the input through the gain"
puts [format "current gain %.4f" $gain_low]
puts [format "input_na = %.3f" [expr {$input * 1e9}]]
