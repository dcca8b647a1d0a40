source [file join [file dirname [info script]] .. lib measure.tcl]

# worst phase margin over the three input levels
set worst ""
foreach level {low mid high} {
    if {[catch {
        set rows [measure::read_table [file join $::env(SIGNOFF_DIR) vi_loop_$level.txt] 4]
        set margin [measure::phase_margin [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3]]
    } message]} {
        puts stderr "vi_loop: input $level: $message"
        exit 1
    }
    set pm [dict get $margin pm_deg]
    puts [format "input %s: unity gain at %.1f MHz, margin %.1f deg" $level [expr {[dict get $margin unity_hz] / 1e6}] $pm]
    if {$worst eq "" || $pm < $worst} {
        set worst $pm
    }
}
puts [format "phase_margin_deg = %.2f" $worst]
