# Code levels from the held output

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes tests/cases/levels_codes.txt]
    set table [measure::read_table [file join $directory levels.dat] {time v(outp) v(outn)}]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]
    set samples [measure::held_samples [dict get $table time] $difference \
        [expr {$period / 2 - 2e-9}] $period [expr {[llength $codes] + $measure::latency}]]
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
