# In-band noise of the frozen integrator

source [file join [file dirname [file normalize [info script]]] noise_formula.tcl]

# Read the per-phase noise figures from a bench log
proc noise::read_figures {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((thermal|flicker)_uv_phi[12])\s*=\s*(\S*)\s*$} $line -> name kind value]} {
            if {![string is double -strict $value] || $value < 0} {
                error "$path gives $name as '$value', not a noise voltage"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set log [file join $::env(SIGNOFF_DIR) run.log]
        set figures [noise::read_figures $log]
        set line [noise::ota_line $figures]
    } message]} {
        puts stderr "post_noise: $message"
        exit 1
    }
    puts [format "post_noise: phi1 %.3g uV read out, phi2 %.3g uV carried at %.3g, 1/f %.3g uV through the loop" \
        [dict get $line phi1] [dict get $line phi2] [dict get $line carried] [dict get $line flicker]]
    puts [format "inband_uv = %.4g" [dict get $line total]]
    puts [format "phi1_thermal_uv = %.4g" [dict get $line phi1]]
    puts [format "phi2_thermal_uv = %.4g" [dict get $line phi2]]
    puts [format "flicker_uv = %.4g" [dict get $line flicker]]
}
