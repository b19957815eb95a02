# Code levels from the held output

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes tests/cases/levels_codes.txt]
    set samples [measure::held_output [file join $directory levels.dat] $period [expr {[llength $codes] + $measure::latency}]]
    set levels [measure::run_levels $codes $samples 10 5]
    if {[dict keys $levels] ne {0 1 2 3 4 5 6 7 8}} {
        error "the stream holds codes [dict keys $levels], not 0 to 8 in order"
    }
    set result [measure::levels [dict values $levels]]
} message]} {
    puts stderr "post_levels: $message"
    exit 1
}

foreach {code level} $levels {
    puts [format "post_levels: code %d reads %+.5f V" $code $level]
}
foreach name {min_step_lsb gain_error_pct offset_mv} {
    puts [format "%s = %.6g" $name [dict get $result $name]]
}
