# Start-up after a slow supply ramp

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9
set ramp_end 10e-6

# Code 6 after reset, and the bands of each signal
set code 6
set output_level [expr {($code - 4) * $measure::lsb}]
set common_mode 0.9
set common_band 10e-3
set output_band 1e-3
set bias_band 0.02
set gain_tolerance 0.02

# Probe current of the bias at tt, and the factor within which it must end
# This tells the design point from a bias stuck near zero current.
set bias_typical 8.0e-6
set bias_factor 2.0

# Every signal keeps its band for the last microsecond
set dwell 3

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set table [measure::read_table [file join $directory startup.dat] {time v(vdd) v(outp) v(outn) i(vprobe)}]
    set times [dict get $table time]
    set reads {}
    for {set read [expr {$period / 2 - 2e-9}]} {$read <= [lindex $times end]} {set read [expr {$read + $period}]} {
        lappend reads $read
    }
    foreach {name column} {supply v(vdd) positive v(outp) negative v(outn) probe i(vprobe)} {
        set $name [measure::held_samples $times [dict get $table $column] [lindex $reads 0] $period [llength $reads]]
    }
    set bias {}
    set common {}
    set difference {}
    foreach p $positive n $negative current $probe {
        lappend bias [expr {abs($current)}]
        lappend common [expr {($p + $n) / 2}]
        lappend difference [expr {$p - $n}]
    }

    # Bias band around its final value, which must be near the design point
    set final [lindex $bias end]
    if {$final < $bias_typical / $bias_factor || $final > $bias_typical * $bias_factor} {
        error [format "the bias ends at %.3g uA, not within a factor of %g of %.3g uA" \
            [expr {$final * 1e6}] $bias_factor [expr {$bias_typical * 1e6}]]
    }

    # Output band around its own settled level, which must lie within the gain tolerance of the code
    # The drawn array's wiring moves the gain by about 1 %, so the band cannot sit on the ideal level.
    set settled [lindex $difference end]
    if {abs($settled - $output_level) > $gain_tolerance * abs($output_level)} {
        error [format "the output ends at %+.5f V, not within %g %% of %+.3f V" \
            $settled [expr {$gain_tolerance * 100}] $output_level]
    }
    set signals [list \
        [list bias $bias $final [expr {$bias_band * $final}]] \
        [list common_mode $common $common_mode $common_band] \
        [list output $difference $settled $output_band]]
    lassign [measure::startup $reads $supply $ramp_end $signals $dwell] time entries
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}

puts [format "post_startup: bias probe %.3f uA, common mode %.4f V, output %+.5f V at the end" \
    [expr {$final * 1e6}] [lindex $common end] [lindex $difference end]]
foreach {name entry level} $entries {
    puts [format "post_startup: %s in band from %.3f us, supply %.3f V" $name [expr {$entry * 1e6}] $level]
    puts [format "%s_entry_vdd = %.4g" $name $level]
}
puts [format "time_us = %.4g" [expr {$time * 1e6}]]
