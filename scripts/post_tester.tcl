# Element weights of the tester procedure against the drawn capacitances

source [file join [file dirname [info script]] elements.tcl]

set period 325.5208e-9
set first_read [expr {$period / 2 - 2e-9}]
set plan tests/cases/tester_codes.txt
set skip 10
# Cycles a code that the test-mode bench holds
set short_hold 4

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    lassign [elements::read_plan $plan] codes marks
    set count [expr {[llength $codes] + $measure::latency}]
    set columns {time v(outp) v(outn)}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend columns v(d$bit)
    }
    set table [measure::read_table [file join $directory tester.dat] $columns]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]
    set held [measure::held_samples [dict get $table time] $difference $first_read $period $count]

    # Check the element words
    set supply [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.8}]
    set words [elements::held_bits $table $first_read $period $count [expr {$supply / 2}]]
    lassign [elements::check_patterns $codes $marks $words $skip] pattern_errors shaped
    if {$pattern_errors} {
        error "$pattern_errors held cycles have the wrong element word"
    }

    # Recover the steps from every held cycle, and from the short hold alone
    lassign [elements::fit_levels [elements::window_triples $codes $marks $held]] pole levels
    set steps [elements::steps $levels]
    lassign [elements::fit_levels [elements::window_triples $codes $marks $held $short_hold]] short_pole short_levels
    set short_steps [elements::steps $short_levels]

    # Read the capacitances drawn in this run
    set shown [elements::read_show [file join $directory run.log]]
    lassign [elements::unit_capacitances [file join $directory cells.spice] $shown] units damping
    set drawn [elements::drawn_weights $units $damping]
    set recovered [elements::relative $steps]
    set sigma [elements::weight_sigma]
} message]} {
    puts stderr "post_tester: $message"
    exit 1
}

# Report each element
set worst 0.0
set short_worst 0.0
set spread 0.0
set channel [open [file join $directory tester_weights.txt] w]
puts $channel "# element step_v recovered_weight drawn_weight difference_sigma"
for {set k 0} {$k < 8} {incr k} {
    set difference [expr {([lindex $recovered $k] - [lindex $drawn $k]) / $sigma}]
    set short [expr {[lindex $short_steps $k] - [lindex $steps $k]}]
    puts [format "post_tester: element %d step %.6f mV, recovered %.6f, drawn %.6f, %+.2f sigma, short hold %+.2f uV" \
        $k [expr {1000 * [lindex $steps $k]}] [lindex $recovered $k] [lindex $drawn $k] $difference [expr {1e6 * $short}]]
    puts $channel [format "%d %.9f %.7f %.7f %+.3f" $k [lindex $steps $k] [lindex $recovered $k] [lindex $drawn $k] $difference]
    puts [format "recovered_%d = %.7f" $k [lindex $recovered $k]]
    puts [format "drawn_%d = %.7f" $k [lindex $drawn $k]]
    puts [format "sigma_%d = %.3f" $k $difference]
    set worst [expr {max($worst, abs($difference))}]
    set short_worst [expr {max($short_worst, abs($short))}]
    set spread [expr {max($spread, abs([lindex $drawn $k] - 1) / $sigma)}]
}
close $channel
puts [format "post_tester: one element's sigma is %.4f %% of its weight, the drawn weights reach %.2f sigma" [expr {100 * $sigma}] $spread]
puts [format "pole = %.6f" $pole]
puts [format "worst_sigma = %.3f" $worst]
puts [format "short_hold_error_uv = %.3f" [expr {1e6 * $short_worst}]]
