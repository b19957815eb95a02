# Code levels from the held and the period-averaged output

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9
set first_read [expr {$period / 2 - 2e-9}]

# Ten cycles a code, each level extrapolated from its last five cycles
set run 10
set window 5

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes tests/cases/levels_codes.txt]
    set count [expr {[llength $codes] + $measure::latency}]
    set table [measure::read_table [file join $directory levels.dat] {time v(outp) v(outn)}]
    set times [dict get $table time]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]

    # Held sample and the mean of the cycle that ends at it
    set held [measure::held_samples $times $difference $first_read $period $count]
    # The first sample has no whole cycle before it, and lies in reset
    set averaged [linsert [measure::cycle_averages $times $difference [expr {$first_read + $period}] \
        $period [expr {$count - 1}]] 0 [lindex $held 0]]
    set held_levels [measure::run_levels $codes $held $run $window]
    set averaged_levels [measure::run_levels $codes $averaged $run $window]
    if {[dict keys $held_levels] ne {0 1 2 3 4 5 6 7 8}} {
        error "the stream holds codes [dict keys $held_levels], not 0 to 8 in order"
    }
    set result [measure::levels [dict values $held_levels]]
    set hd3_held [measure::transfer_hd3 [dict values $held_levels] -3]
    set hd3_averaged [measure::transfer_hd3 [dict values $averaged_levels] -3]
} message]} {
    puts stderr "post_levels: $message"
    exit 1
}

foreach {code level} $held_levels {
    set average [dict get $averaged_levels $code]
    puts [format "post_levels: code %d held %+.6f V, averaged %+.6f V, averaged less held %+.1f uV" \
        $code $level $average [expr {($average - $level) * 1e6}]]
    puts [format "held_v_%d = %.7g" $code $level]
    puts [format "averaged_v_%d = %.7g" $code $average]
}
foreach name {min_step_lsb gain_error_pct offset_mv} {
    puts [format "%s = %.6g" $name [dict get $result $name]]
}
puts [format "hd3_held_dbc = %.4g" $hd3_held]
puts [format "hd3_averaged_dbc = %.4g" $hd3_averaged]
