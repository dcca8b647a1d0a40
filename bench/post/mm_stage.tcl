source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib sweep.tcl]

if {[catch {
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) mm_stage.txt] 6]
    set input [measure::column $rows 0]
    set first [measure::read_table [file join $::env(SIGNOFF_DIR) mm_stage_lo.txt] 2]
    set second [measure::read_table [file join $::env(SIGNOFF_DIR) mm_stage_hi.txt] 2]
    set result [sweep::first_stage $input [measure::column $rows 1] \
        [measure::column $first 0] [measure::column $first 1] \
        [measure::column $second 0] [measure::column $second 1] $::env(SIGNOFF_VDD)]
} message]} {
    puts stderr "mm_stage: $message"
    exit 1
}
puts [format "gain_pct = %.4f" [dict get $result gain_pct]]
puts [format "upper_offset_ua = %.4f" [dict get $result upper_offset_ua]]
puts [format "lower_offset_ua = %.4f" [dict get $result lower_offset_ua]]
