source [file join [file dirname [info script]] .. lib stage.tcl]

set vdd $::env(SIGNOFF_VDD)
set trimmed [stage::gain_error [file join $::env(SIGNOFF_DIR) gain_committed.txt] $vdd]
set untrimmed [stage::gain_error [file join $::env(SIGNOFF_DIR) gain_untrimmed.txt] $vdd]
puts "trimmed_pct = [format %.4f $trimmed]"
puts "untrimmed_pct = [format %.4f $untrimmed]"
