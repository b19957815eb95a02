# Element steps and mode changes of the test-mode bench

source [file join [file dirname [info script]] elements.tcl]

set period 325.5208e-9
set first_read [expr {$period / 2 - 2e-9}]
set plan tests/cases/test_mode_codes.txt
set skip 10

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    lassign [elements::read_plan $plan] codes marks
    set count [expr {[llength $codes] + $measure::latency}]
    set columns {time v(outp) v(outn)}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend columns v(d$bit)
    }
    set table [measure::read_table [file join $directory test_mode.dat] $columns]
    set times [dict get $table time]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]
    set held [measure::held_samples $times $difference $first_read $period $count]

    # Read the element patterns
    set supply [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.8}]
    set words [elements::held_bits $table $first_read $period $count [expr {$supply / 2}]]
    lassign [elements::check_patterns $codes $marks $words $skip] pattern_errors shaped

    # Fit the levels in thermometer mode
    set triples [elements::window_triples $codes $marks $held]
    lassign [elements::fit_levels $triples] pole levels
    set steps [elements::steps $levels]
    lassign [elements::extremes $steps] low step_min high step_max

    # Follow the stream through both mode changes
    set residual [measure::stream_residual $codes $held $skip]
} message]} {
    puts stderr "post_test_mode: $message"
    exit 1
}

puts [format "post_test_mode: pole %.5f from %d held samples in thermometer mode" $pole [llength $triples]]
for {set k 0} {$k < 8} {incr k} {
    puts [format "step_%d_mv = %.5f" $k [expr {1000 * [lindex $steps $k]}]]
}
puts [format "post_test_mode: smallest step element %d, largest element %d" $low $high]
puts [format "step_min_mv = %.5f" [expr {1000 * $step_min}]]
puts [format "step_max_mv = %.5f" [expr {1000 * $step_max}]]
puts [format "pole = %.6f" $pole]
puts "pattern_errors = $pattern_errors"
puts "shaped_after_return = $shaped"
puts [format "residual_pct_fs = %.6g" [dict get $residual residual_pct_fs]]
