# Bias start-up on a 1 ms supply ramp

source [file join [file dirname [info script]] measure.tcl]

# End of the ramp, final window and band
set ramp_end 1e-3
set window {1.05e-3 1.1e-3}
set band 0.02

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set table [measure::read_table [file join $directory bias_ramp.dat] {time bias supply}]
    set times [dict get $table time]
    set bias [dict get $table bias]
    set supply [dict get $table supply]
    lassign [measure::current_entry $times $bias $supply {*}$window $band] final entry

    # Supply at the first entry into the band
    set outside [lmap current $bias {expr {abs($current - $final) - $band * $final}}]
    set first [measure::first_crossing $times $outside 0.0]
    set first_supply [measure::value_at $times $supply $first]
} message]} {
    puts stderr "post_bias_ramp: $message"
    exit 1
}

puts [format "post_bias_ramp: last entry into the %g %% band at %.6g ms" [expr {$band * 100}] [expr {$entry * 1e3}]]
puts [format "final_ua = %.6g" [expr {$final * 1e6}]]
puts [format "vdd_in_band = %.6g" $first_supply]
puts [format "time_us = %.6g" [expr {max(0.0, $entry - $ramp_end) * 1e6}]]
