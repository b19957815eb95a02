# Phase margins of the frozen loop

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set checks [file join $directory loop_checks.txt]
    if {![file readable $checks]} {
        error "the bench's operating point checks did not all pass"
    }
    set worst [dict create dm {} cm {}]
    foreach mode {dm cm} {
        foreach phase {2 1} {
            set table [measure::read_table [file join $directory loop_${mode}_${phase}.dat] {frequency loop_re loop_im}]
            lassign [measure::phase_margin [dict get $table frequency] [dict get $table loop_re] [dict get $table loop_im]] \
                unity margin gain
            puts [format "post_loop: %s loop in phi%s, unity %.2f MHz, phase margin %.1f deg, %.1f dB at %.0f Hz" \
                [string toupper $mode] $phase [expr {$unity / 1e6}] $margin $gain [lindex [dict get $table frequency] 0]]
            if {[dict get $worst $mode] eq {} || $margin < [dict get $worst $mode]} {
                dict set worst $mode $margin
            }
        }
    }
} message]} {
    puts stderr "post_loop: $message"
    exit 1
}

puts [format "pm_deg = %.4g" [dict get $worst dm]]
puts [format "cm_pm_deg = %.4g" [dict get $worst cm]]
