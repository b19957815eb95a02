# Bias start-up from zero current and on a slow ramp

source [file join [file dirname [info script]] measure.tcl]

# Final windows of the two runs and the band around the final current
set zero_window {18e-6 20e-6}
set ramp_window {10.5e-3 11e-3}
set band 0.02

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    foreach {run file window} [list zero_state bias_zero_state.dat $zero_window ramp bias_zero_ramp.dat $ramp_window] {
        set table [measure::read_table [file join $directory $file] {time bias supply}]
        if {[catch {measure::current_entry [dict get $table time] [dict get $table bias] [dict get $table supply] \
                {*}$window $band} result]} {
            error "$run: $result"
        }
        set entry($run) $result
    }
} message]} {
    puts stderr "post_bias_zero: $message"
    exit 1
}

lassign $entry(zero_state) zero_final zero_entry
lassign $entry(ramp) ramp_final ramp_entry ramp_supply
puts [format "post_bias_zero: %.6g uA from the zero state, %.6g uA at the end of the ramp" \
    [expr {$zero_final * 1e6}] [expr {$ramp_final * 1e6}]]
puts [format "zero_state_us = %.6g" [expr {$zero_entry * 1e6}]]
puts [format "ramp_ms = %.6g" [expr {$ramp_entry * 1e3}]]
puts [format "ramp_vdd_v = %.6g" $ramp_supply]
