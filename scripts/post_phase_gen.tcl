# Phase generator gaps and windows

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set edges [measure::read_values [file join $directory phase_gen_edges.txt]]
    set timing [measure::phase_timing $edges]

    # Supply current over the cycle, drawn from the source
    set supply_avg [dict get [measure::pick $edges supply_avg] supply_avg]
    if {$supply_avg >= 0} {
        error "the supply delivers no current"
    }
} message]} {
    puts stderr "post_phase_gen: $message"
    exit 1
}

puts "post_phase_gen: smallest gap from [dict get $timing gap_place]"
foreach name {p1_to_p1d_ns p2_to_p2d_ns gap_min_ns p2d_to_p2_fall_ns} {
    puts [format "%s = %.10g" $name [dict get $timing $name]]
}
puts [format "current_ua = %.10g" [expr {-$supply_avg * 1e6}]]
